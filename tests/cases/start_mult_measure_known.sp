start multiplier measurement case, a 50 kHz clock with known currents

* ----------------------------------------------------------------------------
* start_mult_measure_known.sp    60 pA into the rail, 2 nA from the store
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in multiplier
* r5 is a 50 kHz clock at half duty with 1 us edges. The rail takes 120 pA
* while r5 is high, 60 pA on the mean over whole periods, and vstore gives
* 2 nA to 135 Mohm.
.subckt fake_mult vstore uvlo_ok vrail vss
Vclk    r5      vss     pulse(0 0.27 3u 1u 1u 9u 20u)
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
