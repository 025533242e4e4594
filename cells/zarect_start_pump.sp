* ----------------------------------------------------------------------------
* zarect_start_pump.sp    start rail pump from rf, stacked on vstore
* ----------------------------------------------------------------------------

* Four clamp-and-rectify stages of minimum diode-connected nMOS lift vrail
* above vstore. Bulks are on vss, as in the rectifier, so the upper stages
* carry body effect. Each pump node is the bottom plate of its MIM, so rf
* sees only the top plates, and the pump loads rf with about the division
* times the capacitance on each pump node. A larger MIM raises the division
* at little cost in load, while a wider diode adds load in proportion.
*
* The clamp's gate node cg sits near vss until the three thick-oxide diodes
* pass more than the off current of XMsink, and then follows vrail, so the
* shunt turns on at the slope of one device. Below the turn-on the clamp
* draws the sink's off current and the shunt's own leakage.

.subckt zarect_start_pump rf vstore vrail vss

* ---------------------------------------------------------------- stage 1
XCpump1   rf     p1     cap_cmim      w=3u   l=3u                           $ division 0.91
XMclamp1  vstore vstore p1     vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ least capacitance
XMrect1   p1     p1     v1     vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCstore1  v1     vss    cap_cmim      w=2u   l=2u

* ---------------------------------------------------------------- stage 2
XCpump2   rf     p2     cap_cmim      w=3u   l=3u
XMclamp2  v1     v1     p2     vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMrect2   p2     p2     v2     vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCstore2  v2     vss    cap_cmim      w=2u   l=2u

* ---------------------------------------------------------------- stage 3
XCpump3   rf     p3     cap_cmim      w=3u   l=3u
XMclamp3  v2     v2     p3     vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMrect3   p3     p3     v3     vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XCstore3  v3     vss    cap_cmim      w=2u   l=2u

* ---------------------------------------------------------------- stage 4
XCpump4   rf     p4     cap_cmim      w=3u   l=3u
XMclamp4  v3     v3     p4     vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMrect4   p4     p4     vrail  vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---------------------------------------------------------------- rail store
XCrail    vrail  vss    cap_cmim      w=18.2u l=18.2u                       $ 0.5 pF, holds the trip when the start gates share

* ---------------------------------------------------------------- clamp
XMstack1  vrail  vrail  c1     vss    sg13_hv_nmos  w=0.3u  l=0.45u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
XMstack2  c1     c1     c2     vss    sg13_hv_nmos  w=0.3u  l=0.45u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
XMstack3  c2     c2     cg     vss    sg13_hv_nmos  w=0.3u  l=0.45u ng=1 ad=0.12p as=0.12p pd=1.4u ps=1.4u
XMsink    cg     vss    vss    vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ its off current is the clamp's draw
XMshunt   vrail  cg     vss    vss    sg13_hv_nmos  w=20u   l=0.45u ng=4 ad=3.4p as=5.1p pd=22u ps=33u  $ 0.36 uA at 1.6 V, fast_hot

* ---------------------------------------------------------------- wire loads
* Estimated from the floorplan; removed once the block is drawn. Each pump
* node carries its metal5 plate's substrate capacitance (0.59 fF for a 3 um
* MIM, area and edge as in tools/stage_bench.tcl) and 0.2 fF of via stack
* and strap to its two diodes.
Cwp1  p1  vss  0.79f
Cwp2  p2  vss  0.79f
Cwp3  p3  vss  0.79f
Cwp4  p4  vss  0.79f
Cwv1  v1  vss  0.3f
Cwv2  v2  vss  0.3f
Cwv3  v3  vss  0.3f
Cwc1  c1  vss  0.3f
Cwc2  c2  vss  0.3f
Cwcg  cg  vss  0.5f

.ends zarect_start_pump
