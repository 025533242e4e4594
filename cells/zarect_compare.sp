* ----------------------------------------------------------------------------
* zarect_compare.sp    sense track-and-hold and StrongARM comparator
* ----------------------------------------------------------------------------

.subckt zarect_compare vsense track strobe better trim4 trim3 trim2 trim1 trim0
+                      trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 uvlo_ok vstore vss

* ---------------------------------------------------------------- track buffers
* Both kicks take their supply from the tail, so that a track gate rises
* only as the latch reset recharges the tail. A switch that closes while the
* pair's gates are still pulled below vsense takes charge that the sense
* network returns too slowly for the held side.
XT0   track_b      track        vstore vss  zarect_compare_inv
XT1   hold_kick    clock  track_b  tail vstore vss  zarect_compare_kick

* ---------------------------------------------------------------- strobe buffers
* The live switch opens before the latch is clocked and closes only after the
* latch is reset, so that no decision charge reaches vsense. Its kick stays
* low while uvlo_ok is low, and the live gate is lifted from vsense when
* uvlo_ok rises.
* park sets both track gates to vsense at each strobe, after the live switch
* has opened and before the latch clock rises. The slow first clock stage
* and its capacitor hold the clock back for that time. The park gate's
* inputs are kept in this order: in the other orders one to three of thirty
* mismatch runs stopped on "timestep too small" at a strobe edge, and in
* this one none of ninety (three seeds).
XS0   strobe_b     strobe       vstore vss  zarect_compare_inv
XS1   strobe_1     strobe_b     vstore vss  zarect_compare_inv
XS2   live_kick    strobe_1  clock  lock  tail vstore vss  zarect_compare_kick3
XS3   park         live_kick  clock_2  strobe_b  vstore vss  zarect_compare_nor3
XS4   clock_1      strobe_1     vstore vss  zarect_compare_slow
XS5   clock_2      clock_1      vstore vss  zarect_compare_inv
XS6   clock_b      clock_2      vstore vss  zarect_compare_inv
XS7   clock        clock_b      vstore vss  zarect_compare_drive
XS8   boost        clock_b      vstore vss  zarect_compare_drive
XCS   clock_1      vss          cap_cmim  w=3u    l=3u     $ 14 fF, 0.4 ns of park at fast_hot, 1.3 ns at slow_cold

* ---------------------------------------------------------------- hold switch
* A single nMOS whose gate rests at vsense and is lifted by about three
* quarters of vstore while track is high, so that it conducts alike from
* 20 mV to 0.6 V. The gate also sits on the tail, so that it falls with the
* pair's gates while the latch decides and the switch stays off when they
* are pulled below vsense. The start switch holds the gate at vsense while
* uvlo_ok is low, and park resets it at each strobe.
XMH1  vsense     hold_gate  held     vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u  $ 45 kohm at slow_cold and 0.6 V, shortest for least leakage
XMH2  hold_gate  park       vsense   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ resets the gate within the park time at fast_hot
XMH3  hold_gate  lock       vsense   vss  sg13_lv_nmos  w=0.15u  l=1u     ng=1  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ long for a low threshold, sets the gate within 4 mV at slow_cold
XMH4  vsense     track_b    vsense   vss  sg13_lv_nmos  w=0.15u  l=0.6u   ng=1  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ dummy, long so that it takes back channel charge at fast corners
XCKH  hold_gate  hold_kick  cap_cmim  w=4u    l=4u     $ 24 fF, lift of 0.75 vstore, gate at most 1.58 V at fast_hot
XCTH  hold_gate  tail       cap_cmim  w=1.9u  l=1.9u   $ 5 fF, falls with the tail as far as the pair's gates

* ---------------------------------------------------------------- live switch
* The live level is sampled at the strobe edge onto a copy of the hold side,
* so that both latch inputs see the same capacitance, switch and kickback.
XML1  vsense     live_gate  live     vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1  ad=0.34p   as=0.34p   pd=2.68u  ps=2.68u
XML2  live_gate  park       vsense   vss  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
XML3  live_gate  lock       vsense   vss  sg13_lv_nmos  w=0.15u  l=1u     ng=1  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XML4  vsense     strobe_1   vsense   vss  sg13_lv_nmos  w=0.15u  l=0.6u   ng=1  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XCKL  live_gate  live_kick  cap_cmim  w=4u    l=4u
XCTL  live_gate  tail       cap_cmim  w=1.9u  l=1.9u

* ---------------------------------------------------------------- hold capacitors
* The larger part of each capacitor sits on boost, which rises with the
* latch clock and lifts both gates while the latch decides. A detuned start
* code leaves vsense near 20 mV at slow_cold, and with only a fifth of vstore
* of lift the pair could not decide there. It still decides with vsense at
* 0.6 V and vstore at 0.78 V.
XCH   held    vss    cap_cmim  w=4.8u   l=4.8u
XCHB  held    boost  cap_cmim  w=6.4u   l=6.4u
XCL   live    vss    cap_cmim  w=4.8u   l=4.8u
XCLB  live    boost  cap_cmim  w=6.4u   l=6.4u

* ---------------------------------------------------------------- StrongARM
XM1   p       live    tail    vss     sg13_lv_nmos  w=32u    l=1u    ng=4  ad=6.08p  as=8.48p  pd=33.5u  ps=50.1u  $ area for offset, long for a low threshold
XM2   q       held    tail    vss     sg13_lv_nmos  w=32u    l=1u    ng=4  ad=6.08p  as=8.48p  pd=33.5u  ps=50.1u
XM3   x       y       p       vss     sg13_lv_nmos  w=8u     l=0.5u  ng=2  ad=1.52p  as=2.72p  pd=8.76u  ps=17.4u  $ area for latch offset, short for speed
XM4   y       x       q       vss     sg13_lv_nmos  w=8u     l=0.5u  ng=2  ad=1.52p  as=2.72p  pd=8.76u  ps=17.4u
XM5   x       y       vstore  vstore  sg13_lv_pmos  w=8u     l=0.5u  ng=2  ad=1.52p  as=2.72p  pd=8.76u  ps=17.4u
XM6   y       x       vstore  vstore  sg13_lv_pmos  w=8u     l=0.5u  ng=2  ad=1.52p  as=2.72p  pd=8.76u  ps=17.4u
XMT   tail    clock   vss     vss     sg13_lv_nmos  w=4u     l=0.13u ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u  $ pulls the tail down within 1 ns

* ---------------------------------------------------------------- reset
* The tail is precharged as well. Left floating, it creeps up for
* microseconds after each decision and drags the held gate with it.
XMR1  x       clock   vstore  vstore  sg13_lv_pmos  w=0.5u   l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMR2  y       clock   vstore  vstore  sg13_lv_pmos  w=0.5u   l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMR3  p       clock   vstore  vstore  sg13_lv_pmos  w=0.5u   l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMR4  q       clock   vstore  vstore  sg13_lv_pmos  w=0.5u   l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XMR5  tail    clock   vstore  vstore  sg13_lv_pmos  w=1u     l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ---------------------------------------------------------------- offset trim
* Gate capacitors on the pair's drains. A unit is on while its line is low,
* when its channel inverts under the precharged drain. Code c puts c units
* on p and 31 - c on q, so a higher code slows the live side and moves the
* trip point up. The logic drives both polarities of the code from vstore.
XC4P  trim_n4  p  trim_n4  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=16  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u  $ unit sets the step
XC3P  trim_n3  p  trim_n3  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=8   ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XC2P  trim_n2  p  trim_n2  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=4   ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XC1P  trim_n1  p  trim_n1  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=2   ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XC0P  trim_n0  p  trim_n0  vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XC4Q  trim4    q  trim4    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=16  ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XC3Q  trim3    q  trim3    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=8   ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XC2Q  trim2    q  trim2    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=4   ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XC1Q  trim1    q  trim1    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=2   ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u
XC0Q  trim0    q  trim0    vss  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  m=1   ad=0.051p  as=0.051p  pd=0.98u  ps=0.98u

* ---------------------------------------------------------------- SR latch and output
* Inverters isolate x and y from the latch, whose input load depends on the
* last decision and would otherwise add hysteresis.
* While uvlo_ok is low, lock clears better_q, and the precharged StrongARM
* then sets better_n, so the latch rests at "not better" and never at its
* balanced point. The third input of XL2 is tied off to give both sides
* the same load.
XU1   lock      uvlo_ok    vstore vss  zarect_compare_inv
XI1   x_b       x          vstore vss  zarect_compare_inv
XI2   y_b       y          vstore vss  zarect_compare_inv
XL1   better_q  y_b  better_n  lock  vstore vss  zarect_compare_nor3
XL2   better_n  x_b  better_q  vss   vstore vss  zarect_compare_nor3
XO1   spare_b   better_q   vstore vss  zarect_compare_inv  $ equal load on the latch
XO2   better    better_n   vstore vss  zarect_compare_inv  $ drives the logic's input and wire

* ---------------------------------------------------------------- wire loads
* Estimated; removed once the block is drawn.
Cw1   p         vss  3f
Cw2   q         vss  3f
Cw3   x         vss  2f
Cw4   y         vss  2f
Cw5   tail      vss  3f
Cw6   held      vss  2f
Cw7   live      vss  2f
Cw8   clock     vss  4f
Cw9   boost     vss  6f
Cw10  vsense    vss  3f
Cw11  hold_gate vss  0.5f
Cw12  hold_kick vss  1f
Cw13  live_gate vss  0.5f
Cw14  live_kick vss  1f
Cw15  p         vss  2f  $ trim gates beside the pair
Cw16  q         vss  2f
Cw17  park      vss  1f

.ends zarect_compare

* ---------------------------------------------------------------- gates
.subckt zarect_compare_inv y a vdd vss
XN    y    a  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XP    y    a  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
.ends zarect_compare_inv

.subckt zarect_compare_slow y a vdd vss
XN    y    a  vss  vss  sg13_lv_nmos  w=0.3u  l=1u    ng=1  ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long and narrow for a slow edge
XP    y    a  vdd  vdd  sg13_lv_pmos  w=0.6u  l=1u    ng=1  ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ twice the nMOS for equal edges
.ends zarect_compare_slow

.subckt zarect_compare_drive y a vdd vss
XN    y    a  vss  vss  sg13_lv_nmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XP    y    a  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u
.ends zarect_compare_drive

* The kick gates draw their pull-up current from the tail, and their wells
* sit on vstore, so that no node inside them is forward biased to the well
* while the tail is low.
.subckt zarect_compare_kick y a b supply vdd vss
XN1   y    a  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XN2   y    b  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XP1   mid  a  supply  vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XP2   y    b  mid     vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
.ends zarect_compare_kick

.subckt zarect_compare_kick3 y a b c supply vdd vss
XN1   y     a  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XN2   y     b  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XN3   y     c  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XP3   mid2  c  supply  vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u  $ static input at the supply end, as in the three-input gate
XP1   mid1  a  mid2    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XP2   y     b  mid1    vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
.ends zarect_compare_kick3

.subckt zarect_compare_nor y a b vdd vss
XN1   y    a  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XN2   y    b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XP1   mid  a  vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XP2   y    b  mid  vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
.ends zarect_compare_nor

* Input c is held static while the latch runs, so its pMOS sits at the
* supply end, out of the switching path.
.subckt zarect_compare_nor3 y a b c vdd vss
XN1   y     a  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XN2   y     b  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XN3   y     c  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XP3   mid2  c  vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u ng=1  ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u  $ twice as wide, so the stack pulls up nearly as the two-input gate
XP1   mid1  a  mid2  vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
XP2   y     b  mid1  vdd  sg13_lv_pmos  w=2u    l=0.13u ng=1  ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u
.ends zarect_compare_nor3
