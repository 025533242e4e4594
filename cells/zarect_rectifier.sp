* ----------------------------------------------------------------------------
* zarect_rectifier.sp    three-stage Dickson rectifier, diode-connected nMOS
* ----------------------------------------------------------------------------

* Stage k clamps the pump node pk to the previous stage's output through
* Mclampk and rectifies it onto the next through Mrectk. Bulks are tied to
* vss, so the upper stages carry body effect. Bulk to source in isolated
* p-wells is not used: on the extracted layout it gains 8% at tt but puts
* 12 fF more on rf, and Magic does not extract the wells' own junctions.
* Pump bottom plates sit on rf, where their substrate capacitance joins the
* tuned node. Junction areas are the drawn ones, with the drain in the middle.

.subckt zarect_rectifier rf vstore vss

* ---------------------------------------------------------------- stage 1
XCpump1   p1     rf     cap_cmim      w=20u  l=20u                          $ 0.6 pF, 10x the diode's capacitance
XMclamp1  vss    vss    p1     vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=1.9p as=3.4p pd=10.8u ps=21.4u  $ omega tau under 1 at 0.3 um
XMrect1   p1     p1     v1     vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=1.9p as=3.4p pd=10.8u ps=21.4u  $ Is near 0.7 nA at tt
XCstore1  v1     vss    cap_cmim      w=15u  l=15u                          $ 0.35 pF, ripple under 5 mV

* ---------------------------------------------------------------- stage 2
XCpump2   p2     rf     cap_cmim      w=20u  l=20u
XMclamp2  v1     v1     p2     vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=1.9p as=3.4p pd=10.8u ps=21.4u
XMrect2   p2     p2     v2     vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=1.9p as=3.4p pd=10.8u ps=21.4u
XCstore2  v2     vss    cap_cmim      w=15u  l=15u

* ---------------------------------------------------------------- stage 3
XCpump3   p3     rf     cap_cmim      w=20u  l=20u
XMclamp3  v2     v2     p3     vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=1.9p as=3.4p pd=10.8u ps=21.4u
XMrect3   p3     p3     vstore vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=1.9p as=3.4p pd=10.8u ps=21.4u

.ends zarect_rectifier
