start multiplier measurement case, a ring that never runs

* ----------------------------------------------------------------------------
* start_mult_measure_stopped.sp    no ring periods, so no figure
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in multiplier
* r5 stays at 0.27 V, as a ring that does not start, with the currents of
* the known case.
.subckt fake_mult vstore uvlo_ok vrail vss
Vclk    r5      vss     0.27
Irail   vss     vrail   pulse(0 120p 3.5u 1n 1n 10u 20u)
Rdraw   vstore  vss     135meg
.ends fake_mult

.param tstop=1m
.csparam tstop_c={tstop}
Vhold   hold     0        0.27
Rhold   hold     vstore   10
Vrail   rail     0        0.83
Rrail   rail     vrail    10
Vuvlo   uvlo_ok  0        0
Xdut    vstore uvlo_ok vrail 0   fake_mult

.include ../../tb/start_mult_measure.sp

.end
