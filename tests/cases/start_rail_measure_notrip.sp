start rail measurement case, a detector that never trips

* ----------------------------------------------------------------------------
* start_rail_measure_notrip.sp    idle stays high, so no figure
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in switch
* idle stays at 0.9 V, as a detector that never trips, with the rail and
* vstore of the known case.
.subckt fake_switch vrail vstart trip vstore vss
Vidle   idle    vss     pwl(0 0.9  5m 0.9)
Rdraw   vstore  vss     90meg
.ends fake_switch

.param tstop=6m
.csparam tstop_c={tstop}
Vhold   hold     0        0.27
Rhold   hold     vstore   10
Vrail   vrail    0        pwl(0 0.75  2m 0.9  2.01m 0.8  5m 1.0  6m 0.95)
Vstart  vstart   0        pwl(0 0.27  2.002m 0.27  2.003m 0.93)
Vtrip   trip     0        pwl(0 0  2.002m 0  2.003m 0.27)
Xdut    vrail vstart trip vstore 0   fake_switch

.include ../../tb/start_rail_measure.sp

.end
