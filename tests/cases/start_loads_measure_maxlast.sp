start loads measurement case, edges at 1.1012 V and 0.9513 V, draw rising

* ----------------------------------------------------------------------------
* start_loads_measure_maxlast.sp    edges 1.1012 V and 0.9513 V, rising draw
* ----------------------------------------------------------------------------

.param vhold=0.27
.csparam vhold_c={vhold}

* ---------------------------------------------------------------- stand-in switch
* The latch of the early-peak case with the edges above 0.9 V. Untripped,
* the switch draws 0.5 pA plus 2 pA/V, and 10 pA below 0.29 V. Tripped, it
* draws 20 pA less 10 pA/V, and the arms' 20 Gohm is fed from the rail.
.subckt zarect_start_switch vrail uvlo_ok vstart trip vstore vss
Bdet    det     vss     v = v(vrail) > (v(det) > 0.5 ? 0.9513 : 1.1012) ? 1 : 0
Bidle   idle    vss     v = v(vrail)*(1 - v(det))
Btrip   trip    vss     v = v(vstore)*v(det)
Brail   vrail   vstart  i = v(det)*(v(vrail) - v(vstart))*1m
Bstore  vstore  vstart  i = (1 - v(det))*(v(vstore) - v(vstart))*1m
Bdraw   vrail   vss     i = v(det) > 0.5 ? 20p - 10p*v(vrail) : (v(vrail) < 0.29 ? 10p : 0.5p + 2p*v(vrail))
.ends zarect_start_switch

Vrail   vrail    0  0.6
Vstore  vstore   0  {vhold}
Vuvlo   uvlo_ok  0  0
Xdut    vrail  uvlo_ok  vstart  trip  vstore  0  zarect_start_switch
Vload   vstart  vstart_load  0
Rarms   vstart_load  0  20g

.include ../../tb/start_loads_measure.sp

.end
