zarect start switch on a slow rail ramp, with the hand-back at the release

* ----------------------------------------------------------------------------
* start_ramp.sp    start switch trip edges, charge sharing and hand-back
* ----------------------------------------------------------------------------

* The rail is its 0.5 pF store, charged from a source through 10 Mohm. The
* run starts from the untripped operating point at 0.6 V, and the source
* rises at 1 mV/ms to 1.3 V and falls back to 0.55 V, with vstore at 0.27 V
* and uvlo_ok low. The detector carries only tens of fA at slow_cold, so a
* faster ramp moves the edges. The drop at the trip is read over the 5 us
* after vstart starts to rise. The store's time constant is also 5 us, so
* the figure understates a slow share. The source cannot be weaker, because
* the tripped load at fast_hot is 15 nA. For the release the rail is taken
* to 1.3 V and vstore to 0.9 V, the detector trips, and uvlo_ok then rises
* through 1 kohm.

* With the default chgtol and trtol the run stopped at the first snap on a
* 1e-15 s step at vrail.
.option abstol=1e-15 gmin=1e-17 method=gear reltol=1e-4 itl4=100 chgtol=1e-18 trtol=1

* ---------------------------------------------------------------- rail
Vsrc    src     0  pwl(0 0.6  700m 1.3  1450m 0.55  1460m 1.3)
Rsrc    src     vrail  10meg
XCrail  vrail   0  cap_cmim  w=18.2u  l=18.2u  $ 0.5 pF store

* ---------------------------------------------------------------- storage and release
Vstore  vstore  0  pwl(0 0.27  1450m 0.27  1460m 0.9)
Vuvlo   uvlo_src 0 pwl(0 0  1510m 0  1510.00001m 0.9)
Ruvlo   uvlo_src uvlo_ok  1k
Cuvlo   uvlo_ok 0  5f  $ wire and the input gates

* ---------------------------------------------------------------- switch
Xdut    vrail  uvlo_ok  vstart  trip  vstore  0  zarect_start_switch

* ---------------------------------------------------------------- start arms
* The bank's gate inverters and switches of arms 3 and 2, as in
* cells/zarect_bank.sp, with their sources and wells on vstart, and the
* bank's first inverters on vstore standing for the held code lines.
XMbn3a  code3b  trip    0       0       sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp3a  code3b  trip    vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn2a  code2b  trip    0       0       sg13_lv_nmos  w=0.5u  l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMbp2a  code2b  trip    vstore  vstore  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn2b  gate2   code2b  0       0       sg13_lv_nmos  w=2u    l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbp2b  gate2   code2b  vstart  vstart  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbn3b  gate3   code3b  0       0       sg13_lv_nmos  w=4u    l=0.13u ng=2  ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMbp3b  gate3   code3b  vstart  vstart  sg13_lv_pmos  w=1u    l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsw2   0       gate2   0       0       sg13_lv_nmos  w=8.4u  l=0.13u ng=4  ad=1.43p as=2.14p pd=9.76u ps=14.6u
XMsw3   0       gate3   0       0       sg13_lv_nmos  w=16.8u l=0.13u ng=8  ad=2.86p as=3.57p pd=19.5u ps=24.4u

* ---------------------------------------------------------------- start state
* The untripped state at 0.6 V, as a guess for the first operating point.
.nodeset v(vrail)=0.6 v(vstart)=0.27 v(trip)=0 v(xdut.sense)=0 v(xdut.ready)=0.6
+ v(xdut.tripped)=0 v(xdut.idle)=0.6 v(xdut.start_on)=0 v(xdut.start_off)=0.6
+ v(xdut.gate_rail)=0.6 v(xdut.gate_store)=0 v(xdut.well)=0.6

* ---------------------------------------------------------------- measurement
.include tb/start_ramp_measure.sp

.end
