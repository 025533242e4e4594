start loads measurement case, one clean untripped point above the edge

* ----------------------------------------------------------------------------
* start_loads_measure_glitch.sp    an untripped point at 1.2 V on both sweeps
* ----------------------------------------------------------------------------

.param vhold=0.27
.csparam vhold_c={vhold}

* ---------------------------------------------------------------- stand-in switch
* The rising-draw case, with the detector forced untripped at 1.2 V alone,
* as a failed point that fell cleanly into the other state. The next point
* trips again on both sweeps.
.subckt zarect_start_switch vrail uvlo_ok vstart trip vstore vss
Bdet    det     vss     v = abs(v(vrail) - 1.2) < 0.001 ? 0 : (v(vrail) > (v(det) > 0.5 ? 0.9513 : 1.1012) ? 1 : 0)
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
