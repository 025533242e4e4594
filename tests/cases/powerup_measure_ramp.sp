power-up measurement case, clk_g following the ramp from zero

* ----------------------------------------------------------------------------
* powerup_measure_ramp.sp    no locked edge on a ramp from zero
* ----------------------------------------------------------------------------

.param tstop=1.6u
.csparam tstop_c={tstop}

* ---------------------------------------------------------------- stand-in front end
* clk_g follows vstore, which ramps from zero, so no clock edge passes the
* gate, and uvlo_ok rises at 1 us.
.subckt fake_top vstore vss
Vuvlo    uvlo_ok  vss  pwl(0 0 1.0u 0 1.002u 1.0)
Eclkg    clk_g    vss  vstore  vss  1
Idraw    vstore   vss  85n
.ends fake_top

Vstore  supply   0        pwl(0 0 1u 1.0)
Rstore  supply   vstore   10
Xdut    vstore   0        fake_top

.include ../../tb/powerup_measure.sp

.end
