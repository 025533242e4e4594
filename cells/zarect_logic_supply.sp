* ----------------------------------------------------------------------------
* zarect_logic_supply.sp    the search logic's switched rail, power-good and
*                           output holds
* ----------------------------------------------------------------------------

* The logic's rail vlogic is switched from vstore by a pMOS header that
* opens at the release and is held at vss below it, because the routed
* logic's reset leakage (1.39 uA at fast_hot and 0.9 V) is more than the
* front end gives near the release. Its registers then power up anywhere,
* so the reset rst_n stays low until a power-good of vlogic as well as
* uvlo_ok. While it is locked, every line into a block's inverters is held:
* run at 1, the code lines at the start code, the others at 0.

.subckt zarect_logic_supply uvlo_ok rst_n vlogic
+       code3 code2 run code3_h code2_h run_h
+       code4 code1 code0 strobe track sense_en vstore vss

* ---------------------------------------------------------------- lock
* lock is uvlo_ok inverted. Its nMOS side is a stack of two, which leaks a
* third of one device while locked.
XMlkp    lock     uvlo_ok  vstore   vstore  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u  $ turns the header off within a few ns of a brown-out
XMlkn1   lock     uvlo_ok  lock_s   vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ stacked for leakage, 0.3u turns the header on within 3 ns at slow_cold
XMlkn2   lock_s   uvlo_ok  vss      vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u

* ---------------------------------------------------------------- rail
* The header is sized for the clocked logic's mean current, 22.3 uA at
* fast_hot and 10.9 uA at slow_cold, within 20 mV: at 20 mV it passes 22.6 uA
* at fast_hot and 0.94 V and 14.6 uA at slow_cold and 0.78 V. L=0.5u gives
* the least leakage for that conductance (75 pA of leakage per uA at 20 mV at
* fast_hot, against 207 pA at 0.13u), 1.7 nA at fast_hot and 0.94 V. Two
* fingers, vlogic on the shared drain.
XMhd     vlogic   lock     vstore   vstore  sg13_lv_pmos  w=10u    l=0.5u   ng=2  ad=1.9p   as=3.4p   pd=10.76u ps=21.36u $ 20 mV at the clocked logic's mean current
XMpd     vlogic   lock     vss      vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ empties the rail in about 0.2 us (estimate), leaks picoamps once off
* The clock tree's edges draw their charge from the rail within a
* nanosecond, faster than the header; the capacitor carries them.
XCdec    vlogic   vss      cap_cmim  w=52u  l=52u                            $ 4.1 pF, three times the logic's own rail, about 1.4 pF (R53)

* ---------------------------------------------------------------- power-good
* pgb is forced high by uvlo_ok low. Once uvlo_ok is high, the long keeper
* holds pgb high until the stack on vlogic overcomes it, near 0.6 of vstore,
* and pg then turns the keeper off, so a dip of vlogic at a clock edge does
* not reset the logic. pgs rises through a starved pMOS into XCpg, which
* holds the reset for some tens of nanoseconds more while the rail settles,
* and falls at once. Two inverters square its edge, so that the holds hand
* over within a nanosecond of rst_n's rise.
XMgs     pgb      uvlo_ok  vstore   vstore  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ resets the detector at a brown-out
XMgk     pgb      pg       vstore   vstore  sg13_lv_pmos  w=0.15u  l=1u     ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u  $ weak keeper, sets the trip level against the stack
XMgn1    pgb      vlogic   pg_s     vss     sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u  $ stacked for leakage while vlogic is at vss
XMgn2    pg_s     vlogic   vss      vss     sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMpgp    pgs      pgb      vstore   vstore  sg13_lv_pmos  w=0.15u  l=4u     ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u  $ starved, with XCpg holds the reset while the rail settles
XCpg     pgs      vss      cap_cmim  w=5.8u  l=5.8u                          $ 50 fF
XMpgn    pgs      pgb      vss      vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ pulls pgs low at a brown-out
XMq1p    pgq      pgs      vstore   vstore  sg13_lv_pmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ on while locked
XMq1n1   pgq      pgs      pgq_s    vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ stacked for leakage while locked
XMq1n2   pgq_s    pgs      vss      vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMq2p    pg       pgq      vstore   vstore  sg13_lv_pmos  w=0.5u   l=0.5u   ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u  $ off while locked, long for leakage, edge in 1 ns
XMq2n    pg       pgq      vss      vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ holds pg low

* ---------------------------------------------------------------- reset
* rstb is NAND(uvlo_ok, pg), so a brown-out takes rst_n low at once, without
* waiting for the detector. rst_n and rstb drive the hold switches.
XMrp1    rstb     uvlo_ok  vstore   vstore  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u  $ opens the holds within a few ns of a brown-out
XMrp2    rstb     pg       vstore   vstore  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMrn1    rstb     uvlo_ok  rst_s    vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ stack of two, off while locked
XMrn2    rst_s    pg       vss      vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u
XMsp     rst_n    rstb     vstore   vstore  sg13_lv_pmos  w=0.5u   l=0.5u   ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u  $ off while locked, long for leakage
XMsn     rst_n    rstb     vss      vss     sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ holds rst_n low

* ---------------------------------------------------------------- holds
* Lines held at 1 (run, and code3 and code2 of the start code 12) pass a
* transmission gate with a pull-up, because a pull-up on the dead logic's
* own line would forward-bias its output's drain into the dead rail. Lines
* held at 0 need only a pull-down on the line itself, since the dead logic
* drives them low as well. Every hold lets go as rst_n rises. The trim
* lines are not held, because they drive only the source and drain of the
* compare's trim capacitors, where a mid level draws nothing.
Xh_code3    code3    code3_h    rst_n rstb vstore vss  zarect_logic_hold1
Xh_code2    code2    code2_h    rst_n rstb vstore vss  zarect_logic_hold1
Xh_run      run      run_h      rst_n rstb vstore vss  zarect_logic_hold1
XMh_code4   code4    rstb  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u  $ holds the line while the logic's cells power up
XMh_code1   code1    rstb  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMh_code0   code0    rstb  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMh_strobe  strobe   rstb  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMh_track   track    rstb  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMh_sense   sense_en rstb  vss  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u

* ---------------------------------------------------------------- wire loads
* Estimated from the floorplan; removed once the block is drawn.
Cw1   lock     vss  3f
Cw2   pgb      vss  1f
Cw3   pg       vss  1f
Cw7   pgs      vss  1f
Cw8   pgq      vss  1f
Cw4   rstb     vss  6f
Cw5   rst_n    vss  6f
Cw6   vlogic   vss  20f  $ the rail across the logic's rows

.ends zarect_logic_supply

* ---------------------------------------------------------------- hold at 1
* A transmission gate from the logic's line and a pull-up while rst_n is
* low. While locked the line is at vstore and the dead logic's line near
* vss, so the nMOS side is a stack of two and the pMOS side is long.
.subckt zarect_logic_hold1 in out en en_n vstore vss
XMn1  out  en    mid  vss     sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u  $ stacked for leakage while locked
XMn2  mid  en    in   vss     sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMp   out  en_n  in   vstore  sg13_lv_pmos  w=0.3u   l=0.5u   ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ long, leaks a tenth of 0.13u while locked
XMu   out  en    vstore vstore sg13_lv_pmos w=0.3u   l=0.13u  ng=1  ad=0.1p   as=0.1p   pd=1.28u  ps=1.28u  $ holds the line at vstore while locked
.ends zarect_logic_hold1
