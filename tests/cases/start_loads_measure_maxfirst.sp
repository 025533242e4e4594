start loads measurement case, edges at 0.9012 V and 0.7013 V, draw peaking early

* ----------------------------------------------------------------------------
* start_loads_measure_maxfirst.sp    edges 0.9012 V and 0.7013 V, early peak
* ----------------------------------------------------------------------------

.param vhold=0.27
.csparam vhold_c={vhold}

* ---------------------------------------------------------------- stand-in switch
* The detector is a latch whose threshold is the upper edge while untripped
* and the lower edge once tripped, so each point continues the state of the
* last. Untripped, the switch draws 3 pA less 5 pA/V away from 0.4 V, and
* 10 pA below 0.29 V, outside the read range. Tripped, it draws 5 pA plus
* 10 pA/V above 0.7 V, and the arms' 50 Gohm is fed from the rail. trip
* reads 0.1 V at 0.6 V, so that point is unconverged on both sweeps.
.subckt zarect_start_switch vrail uvlo_ok vstart trip vstore vss
Bdet    det     vss     v = v(vrail) > (v(det) > 0.5 ? 0.7013 : 0.9012) ? 1 : 0
Bidle   idle    vss     v = v(vrail)*(1 - v(det))
Btrip   trip    vss     v = abs(v(vrail) - 0.6) < 0.001 ? 0.1 : v(vstore)*v(det)
Brail   vrail   vstart  i = v(det)*(v(vrail) - v(vstart))*1m
Bstore  vstore  vstart  i = (1 - v(det))*(v(vstore) - v(vstart))*1m
Bdraw   vrail   vss     i = v(det) > 0.5 ? 5p + 10p*(v(vrail) - 0.7) : (v(vrail) < 0.29 ? 10p : 3p - 5p*abs(v(vrail) - 0.4))
.ends zarect_start_switch

Vrail   vrail    0  0.6
Vstore  vstore   0  {vhold}
Vuvlo   uvlo_ok  0  0
Xdut    vrail  uvlo_ok  vstart  trip  vstore  0  zarect_start_switch
Vload   vstart  vstart_load  0
Rarms   vstart_load  0  50g

.include ../../tb/start_loads_measure.sp

.end
