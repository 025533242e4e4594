zarect start rail from near its trip: multiplier, switch and start arms

* ----------------------------------------------------------------------------
* start_rail.sp    the rail's run through the trip at a held vstore
* ----------------------------------------------------------------------------

* vstore is held at vhold through 10 ohm, and uvlo_ok falls from vstore's
* level through 1 kohm after 1 us, so the ring starts from the state that
* uvlo_ok holds. The rail starts at vrail_ic, the level from which the
* multiplier's balance predicts the trip, and the run reads the time to
* the trip, the drop when the start gates' charge is shared and the rail's
* level at the end.

.param vhold=0.27 vrail_ic=0.75 tstop=6m
.csparam tstop_c={tstop}

.option abstol=1e-15 gmin=1e-17 method=gear reltol=1e-4 chgtol=1e-18

* ---------------------------------------------------------------- rails
Vhold   hold     0        {vhold}
Rhold   hold     vstore   10
Vuvlo   uvlo_src 0        pwl(0 {vhold}  1u {vhold}  1.1u 0)
Ruvlo   uvlo_src uvlo_ok  1k
Cuvlo   uvlo_ok  0        5f  $ wire and the input gates

* ---------------------------------------------------------------- rail
Xmult   vstore  uvlo_ok  vrail  0   zarect_start_mult
Xdut    vrail   uvlo_ok  vstart  trip  vstore  0  zarect_start_switch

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
* The untripped state at vrail_ic, with the stage stores at an even split.
.ic v(vrail)={vrail_ic} v(xmult.s2)={vhold + 0.2*(vrail_ic - vhold)}
+   v(xmult.s3)={vhold + 0.4*(vrail_ic - vhold)} v(xmult.s4)={vhold + 0.6*(vrail_ic - vhold)}
+   v(xmult.s5)={vhold + 0.8*(vrail_ic - vhold)}
.nodeset v(vstart)={vhold} v(trip)=0 v(xdut.sense)=0 v(xdut.ready)={vrail_ic}
+ v(xdut.tripped)=0 v(xdut.idle)={vrail_ic} v(xdut.start_on)=0 v(xdut.start_off)={vrail_ic}
+ v(xdut.gate_rail)={vrail_ic} v(xdut.gate_store)=0 v(xdut.well)={vrail_ic}

* ---------------------------------------------------------------- measurement
.include tb/start_rail_measure.sp

.end
