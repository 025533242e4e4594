start rail measurement case, the rail's extremes on both sides of the trip

* ----------------------------------------------------------------------------
* start_rail_measure_order.sp    a higher rail before the trip, a lower after
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in switch
* The rail starts at 1.3 V, above anything after the trip, and falls to
* 0.5 V from 2.1 ms, below its level in the 50 us after the trip, so the
* peak after the trip must read 1.1 V and the share's low 0.8 V. idle falls
* at 2 ms as in the known case, and vstore gives 1 nA to 270 Mohm.
.subckt fake_switch vrail vstart trip vstore vss
Vidle   idle    vss     pwl(0 0.9  2m 0.9  2.001m 0)
Rdraw   vstore  vss     270meg
.ends fake_switch

.param tstop=6m
.csparam tstop_c={tstop}
Vhold   hold     0        0.27
Rhold   hold     vstore   10
Vrail   vrail    0        pwl(0 1.3  1m 0.85  2m 0.9  2.01m 0.8  2.1m 1.1  4m 0.5  6m 0.6)
Vstart  vstart   0        pwl(0 0.27  2.002m 0.27  2.003m 0.93)
Vtrip   trip     0        pwl(0 0  2.002m 0  2.003m 0.27)
Xdut    vrail vstart trip vstore 0   fake_switch

.include ../../tb/start_rail_measure.sp

.end
