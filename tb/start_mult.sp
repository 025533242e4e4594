zarect start multiplier at a held vstore and a held rail

* ----------------------------------------------------------------------------
* start_mult.sp    multiplier's rail current and vstore draw, both held
* ----------------------------------------------------------------------------

* vstore is held at vhold and vrail at vrail_dc, each through 10 ohm, and
* uvlo_ok falls from vstore's level through 1 kohm after 1 us, so the ring
* starts from the state that uvlo_ok holds, and then runs unless the
* limiter stops it. The
* figures are the mean currents over the last whole ring periods, which
* are the rail's DC balance at that level: what the multiplier gives into
* vrail, and what it draws from vstore.

.param vhold=0.27 vrail_dc=0.83 tstop=2m
.csparam tstop_c={tstop}

* ---------------------------------------------------------------- rails
Vhold   hold     0        {vhold}
Rhold   hold     vstore   10
Vrail   rail     0        {vrail_dc}
Rrail   rail     vrail    10
Vuvlo   uvlo_src 0        pwl(0 {vhold}  1u {vhold}  1.1u 0)
Ruvlo   uvlo_src uvlo_ok  1k
Cuvlo   uvlo_ok  0        5f  $ wire and the input gates

* ---------------------------------------------------------------- device
* The stage stores start at an even split of the lift.
Xdut    vstore uvlo_ok vrail 0   zarect_start_mult
.ic v(xdut.s2)={vhold + 0.2*(vrail_dc - vhold)} v(xdut.s3)={vhold + 0.4*(vrail_dc - vhold)}
+   v(xdut.s4)={vhold + 0.6*(vrail_dc - vhold)} v(xdut.s5)={vhold + 0.8*(vrail_dc - vhold)}

* ---------------------------------------------------------------- measurement
.include tb/start_mult_measure.sp

.end
