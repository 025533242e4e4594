start multiplier measurement case, a 20 kHz clock at 20% duty, rail drained

* ----------------------------------------------------------------------------
* start_mult_measure_reverse.sp    -30 pA into the rail, 0.5 nA from the store
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in multiplier
* r5 is a 20 kHz clock high for a fifth of each period. The rail gives
* 150 pA back while r5 is high, -30 pA on the mean, and vstore gives
* 0.5 nA to 540 Mohm, so a swapped sign, a swapped pair or a window on the
* falling edges reads wrong.
.subckt fake_mult vstore uvlo_ok vrail vss
Vclk    r5      vss     pulse(0 0.27 3u 0.5u 0.5u 9.5u 50u)
Irail   vrail   vss     pulse(0 150p 3.25u 1n 1n 10u 50u)
Rdraw   vstore  vss     540meg
.ends fake_mult

.param tstop=2m
.csparam tstop_c={tstop}
Vhold   hold     0        0.27
Rhold   hold     vstore   10
Vrail   rail     0        0.83
Rrail   rail     vrail    10
Vuvlo   uvlo_ok  0        0
Xdut    vstore uvlo_ok vrail 0   fake_mult

.include ../../tb/start_mult_measure.sp

.end
