idle measurement case, clk_g following a storage ramp

* ----------------------------------------------------------------------------
* idle_measure_ramp.sp    no clock edge while vstore ramps
* ----------------------------------------------------------------------------

.param tstop=12u
.csparam tstop_c={tstop}

* ---------------------------------------------------------------- stand-in front end
* 85 nA standing draw, with a 2 uA burst at the freeze that the average must
* leave out. clk_g follows vstore, which ramps from zero, so no clock edge
* passes the gate.
.subckt fake_top vstore vss
Vuvlo    uvlo_ok  vss  pwl(0 0 1.0u 0 1.002u 1.0)
Vrun     run      vss  pwl(0 0 10n 0 12n 1.0 2.400u 1.0 2.402u 0)
Eclkg    clk_g    vss  vstore  vss  1
Idraw    vstore   vss  85n
Iburst   vstore   vss  pwl(0 0 2.4u 0 2.41u 2u 2.6u 2u 2.61u 0)
.ends fake_top

Vstore  supply   0        pwl(0 0 1u 1.0)
Rstore  supply   vstore   10
Xdut    vstore   0        fake_top

.include ../../tb/idle_measure.sp

.end
