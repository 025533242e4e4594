power-up measurement case, ten clk_g edges before the release at 1 us

* ----------------------------------------------------------------------------
* powerup_measure_locked.sp    known locked edges and release
* ----------------------------------------------------------------------------

.param tstop=1.6u
.csparam tstop_c={tstop}

* ---------------------------------------------------------------- stand-in front end
* clk_g rises ten times before uvlo_ok does, once vstore is above 0.2 V.
.subckt fake_top vstore vss
Vuvlo    uvlo_ok  vss  pwl(0 0 1.0u 0 1.002u 1.0)
Vclkg    clk_g    vss  pulse(0 1.0 50n 2n 2n 48n 100n)
Idraw    vstore   vss  85n
.ends fake_top

Vstore  supply   0        1.0
Rstore  supply   vstore   10
Xdut    vstore   0        fake_top

.include ../../tb/powerup_measure.sp

.end
