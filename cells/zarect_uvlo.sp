* ----------------------------------------------------------------------------
* zarect_uvlo.sp    under-voltage lockout on the storage node
* ----------------------------------------------------------------------------

.subckt zarect_uvlo vstore vref ibias uvlo_ok vss

* ---------------------------------------------------------------- divider
* 81 equal rhigh units of 530 kohm, drawn as serpentines of five units
* (9 bends) and one single unit. tap_rise sits at 45/81 and tap_fall at
* 50/81 of vstore. A serpentine's extra bends replace two contact heads a
* unit, so it reads 0.3% above five units, the same in every group.
XR1   div5      vss       vss  rhigh  w=0.5u l=82u b=9  $ five units
XR2   div10     div5      vss  rhigh  w=0.5u l=82u b=9
XR3   div15     div10     vss  rhigh  w=0.5u l=82u b=9
XR4   div20     div15     vss  rhigh  w=0.5u l=82u b=9
XR5   div25     div20     vss  rhigh  w=0.5u l=82u b=9
XR6   div30     div25     vss  rhigh  w=0.5u l=82u b=9
XR7   div35     div30     vss  rhigh  w=0.5u l=82u b=9
XR8   div40     div35     vss  rhigh  w=0.5u l=82u b=9
XR9   tap_rise  div40     vss  rhigh  w=0.5u l=82u b=9
XR10  tap_fall  tap_rise  vss  rhigh  w=0.5u l=82u b=9
XR11  div55     tap_fall  vss  rhigh  w=0.5u l=82u b=9
XR12  div60     div55     vss  rhigh  w=0.5u l=82u b=9
XR13  div65     div60     vss  rhigh  w=0.5u l=82u b=9
XR14  div70     div65     vss  rhigh  w=0.5u l=82u b=9
XR15  div75     div70     vss  rhigh  w=0.5u l=82u b=9
XR16  div80     div75     vss  rhigh  w=0.5u l=82u b=9
XR17  vstore    div80     vss  rhigh  w=0.5u l=82u b=1  $ one unit

* ---------------------------------------------------------------- compensation
* C*R alone would leave the tap about 0.13 V low on a 1 V/us ramp, because the
* units carry 1.3 pF to substrate. XCmid and XCtop are raised by 33% and 93% to
* supply that charge from vstore.
XCbot    tap_rise  vss       cap_cmim  w=18.2u  l=18.2u  $ 0.5 pF, well above the tap's gate load
XCmid    tap_fall  tap_rise  cap_cmim  w=63u    l=63u    $ 5.95 pF, 1.33 x 9 x XCbot
XCtop    vstore    tap_fall  cap_cmim  w=30.5u  l=30.5u  $ 1.40 pF, 1.93 x 45/31 x XCbot

* ---------------------------------------------------------------- tap select
XMsr     sense     ok_early  tap_rise  vstore  sg13_lv_pmos  w=0.5u   l=0.5u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ pMOS has 0.5 V of drive at the tap
XMsf     sense     ok_bar    tap_fall  vstore  sg13_lv_pmos  w=0.5u   l=0.5u   ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ as XMsr

* ---------------------------------------------------------------- bias
* XCboost adds C dV/dt to the bias while vstore ramps, which is what makes the
* release fast on a 1 us start-up. A fast fall of vstore takes the same current
* away from the bias.
XMbias   ibias     ibias     vss       vss     sg13_lv_nmos  w=0.5u   l=8u     ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ long, so Vgs stays above 4 UT at fast_hot
XMtail   tail      ibias     vss       vss     sg13_lv_nmos  w=0.5u   l=16u    ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 7 nA tail
XCboost  vstore    ibias     cap_cmim  w=8.2u  l=8.2u  $ 100 fF, 100 nA at 1 V/us

* ---------------------------------------------------------------- input stage
* The mirror diode sits on the vref side, so stage1 stays near vstore through
* lockout, also at low vstore where vref is above the tap.
XM1      stage1    sense     tail      vss     sg13_lv_nmos  w=2u     l=8u     ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 16 um2 for offset, narrow for low drain C
XM2      mirror    vref      tail      vss     sg13_lv_nmos  w=2u     l=8u     ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM3      mirror    mirror    vstore    vstore  sg13_lv_pmos  w=2u     l=1u     ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 2 um2 for offset, wide for headroom
XM4      stage1    mirror    vstore    vstore  sg13_lv_pmos  w=2u     l=1u     ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMclamp  mirror    mirror    stage1    vstore  sg13_lv_pmos  w=0.3u   l=0.5u   ng=1  ad=0.1p  as=0.1p  pd=1.28u ps=1.28u  $ holds stage1 within one Vtp of the mirror

* ---------------------------------------------------------------- second stage
* XM5 pulls stage2 up at release. The lockout sink is switched off once
* released, which leaves only the hold sink for XM5 to carry.
XM5      stage2    stage1    vstore    vstore  sg13_lv_pmos  w=2u     l=0.5u   ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ twice the XM4 W/L, turns on early and hard
XMlen    stage2    ok_bar    lock      vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p  as=0.1p  pd=1.28u ps=1.28u  $ switch only, XMlock sets the current
XMlock   lock      ibias     vss       vss     sg13_lv_nmos  w=0.5u   l=16u    ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ 5 nA while locked out
XMhold   stage2    ibias     hold      vss     sg13_lv_nmos  w=0.15u  l=24u    ng=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u  $ stacked pair, 1.6 nA of static load
XMhold2  hold      ibias     vss       vss     sg13_lv_nmos  w=0.15u  l=24u    ng=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u

* ---------------------------------------------------------------- output
XMn1     ok_bar    stage2    stack     vss     sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u  $ stacked and weak, so ok_bar leans to lockout
XMn1b    stack     stage2    vss       vss     sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.05p as=0.05p pd=0.98u ps=0.98u
XMp1     ok_bar    stage2    vstore    vstore  sg13_lv_pmos  w=0.6u   l=0.5u   ng=1  ad=0.2p  as=0.2p  pd=1.88u ps=1.88u  $ wins against the stack at low vstore
XMn2     ok_early  ok_bar    vss       vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p  as=0.1p  pd=1.28u ps=1.28u  $ shortest L leaks least
XMp2     ok_early  ok_bar    vstore    vstore  sg13_lv_pmos  w=0.3u   l=0.5u   ng=1  ad=0.1p  as=0.1p  pd=1.28u ps=1.28u  $ L=0.5u leaks a tenth of L=0.13u
XMn3     uvlo_ok   ok_bar    vss       vss     sg13_lv_nmos  w=0.5u   l=0.13u  ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ drives the logic's input buffer
XMp3     uvlo_ok   ok_bar    vstore    vstore  sg13_lv_pmos  w=1u     l=0.5u   ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 7 fF of load in a few ns

* ---------------------------------------------------------------- power-up preset
* Below about 0.25 V the bias is not yet up and the chain moves on leakage
* alone. These caps make ok_early follow vss and ok_bar follow vstore on a
* ramp, so uvlo_ok stays low until the comparator takes over.
XCpe     ok_early  vss       cap_cmim  w=2.6u  l=2.6u  $ 10 fF, about three times the node
XCpb     vstore    ok_bar    cap_cmim  w=2.6u  l=2.6u  $ 10 fF

* ---------------------------------------------------------------- wire loads
* Estimated from the floorplan; removed once the block is drawn.
Cw1   tap_rise  vss  5f
Cw2   tap_fall  vss  5f
Cw3   sense     vss  2f
Cw4   tail      vss  1f
Cw5   mirror    vss  1f
Cw6   stage1    vss  1f
Cw7   stage2    vss  1f
Cw8   lock      vss  1f
Cw9   hold      vss  1f
Cw10  stack     vss  1f
Cw11  ok_bar    vss  1f
Cw12  ok_early  vss  1f
Cw13  uvlo_ok   vss  2f

.ends zarect_uvlo
