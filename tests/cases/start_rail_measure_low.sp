start rail measurement case, a crossing near vss before the trip

* ----------------------------------------------------------------------------
* start_rail_measure_low.sp    a crossing at 0.05 V is no trip
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in switch
* The rail starts near vss, where idle falls through half of it at 5 us,
* and then rises to 0.75 V by 20 us with idle, so the trip is the known
* case's at 2.000502793 ms.
.subckt fake_switch vrail vstart trip vstore vss
Vidle   idle    vss     pwl(0 0.05  5u 0.05  6u 0  8u 0  20u 0.75  2m 0.9  2.001m 0)
Rdraw   vstore  vss     90meg
.ends fake_switch

.param tstop=6m
.csparam tstop_c={tstop}
Vhold   hold     0        0.27
Rhold   hold     vstore   10
Vrail   vrail    0        pwl(0 0.05  10u 0.05  20u 0.75  2m 0.9  2.01m 0.8  5m 1.0  6m 0.95)
Vstart  vstart   0        pwl(0 0.27  2.002m 0.27  2.003m 0.93)
Vtrip   trip     0        pwl(0 0  2.002m 0  2.003m 0.27)
Xdut    vrail vstart trip vstore 0   fake_switch

.include ../../tb/start_rail_measure.sp

.end
