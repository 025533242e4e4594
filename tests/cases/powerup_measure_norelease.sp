power-up measurement case, uvlo_ok never rising

* ----------------------------------------------------------------------------
* powerup_measure_norelease.sp    no release, so no figure
* ----------------------------------------------------------------------------

.param tstop=1.6u
.csparam tstop_c={tstop}

* ---------------------------------------------------------------- stand-in front end
.subckt fake_top vstore vss
Vuvlo    uvlo_ok  vss  0
Vclkg    clk_g    vss  pulse(0 1.0 50n 2n 2n 48n 100n)
Idraw    vstore   vss  85n
.ends fake_top

Vstore  supply   0        1.0
Rstore  supply   vstore   10
Xdut    vstore   0        fake_top

.include ../../tb/powerup_measure.sp

.end
