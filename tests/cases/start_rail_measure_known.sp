start rail measurement case, a trip at 2 ms with a 0.1 V share

* ----------------------------------------------------------------------------
* start_rail_measure_known.sp    known trip, share, peak and draw
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in switch
* idle follows the rail at 0.9 V and falls to vss in 1 us from 2 ms, while
* the rail falls by 0.1 V in 10 us, so idle crosses half the rail at
* 2.000502793 ms with the rail at 0.894972 V. The rail then rises to 1.0 V
* at 5 ms and ends at 0.95 V, and vstore gives 3 nA to 90 Mohm.
.subckt fake_switch vrail vstart trip vstore vss
Vidle   idle    vss     pwl(0 0.9  2m 0.9  2.001m 0)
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
