* ----------------------------------------------------------------------------
* zarect_rectifier.sp    three-stage Dickson rectifier, diode-connected nMOS
* ----------------------------------------------------------------------------

* Stage k clamps the pump node pk to the previous stage's output through
* Mclampk and rectifies it onto the next through Mrectk. Bulks are tied to
* vss, so the upper stages carry body effect. Bulk to source in isolated
* p-wells is not used: on the extracted layout it gains 8% at tt but puts
* 12 fF more on rf, and Magic does not extract the wells' own junctions.
*
* Every pump node sits on the middle diffusion of both its diodes, and the
* pump's metal5 bottom plate is the pump node, so that rf carries only the
* top plates. The plates' substrate capacitance then divides the pump's
* drive instead of loading rf directly; seen through the pump it still
* reaches rf, so the pump's own size is what trades the node's capacitance
* against its division.

.subckt zarect_rectifier rf vstore vss

* ---------------------------------------------------------------- stage 1
XCpump1   rf     p1     cap_cmim      w=14.5u l=14.5u                       $ 0.32 pF, best delivered at equal node budget
XMclamp1  vss    vss    p1     vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=3.4p as=1.9p pd=21.4u ps=10.8u  $ omega tau under 1 at 0.3 um
XMrect1   p1     p1     v1     vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=1.9p as=3.4p pd=10.8u ps=21.4u  $ Is near 0.7 nA at tt
XCstore1  v1     vss    cap_cmim      w=15u  l=15u                          $ 0.35 pF, ripple under 5 mV

* ---------------------------------------------------------------- stage 2
XCpump2   rf     p2     cap_cmim      w=14.5u l=14.5u
XMclamp2  v1     v1     p2     vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=3.4p as=1.9p pd=21.4u ps=10.8u
XMrect2   p2     p2     v2     vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=1.9p as=3.4p pd=10.8u ps=21.4u
XCstore2  v2     vss    cap_cmim      w=15u  l=15u

* ---------------------------------------------------------------- stage 3
XCpump3   rf     p3     cap_cmim      w=14.5u l=14.5u
XMclamp3  v2     v2     p3     vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=3.4p as=1.9p pd=21.4u ps=10.8u
XMrect3   p3     p3     vstore vss    sg13_lv_nmos  w=10u  l=0.3u  ng=2  ad=1.9p as=3.4p pd=10.8u ps=21.4u

.ends zarect_rectifier
