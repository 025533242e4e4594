start loads measurement case, a detector tripped below its edges

* ----------------------------------------------------------------------------
* start_loads_measure_swapped.sp    detector of reversed sense
* ----------------------------------------------------------------------------

.param vhold=0.27
.csparam vhold_c={vhold}

* ---------------------------------------------------------------- stand-in switch
* The latch of the early-peak case with its sense reversed. The up sweep
* starts tripped and clears at 0.9025 V, and the down sweep starts untripped
* and trips at 0.7 V. The switch draws 1 pA.
.subckt zarect_start_switch vrail uvlo_ok vstart trip vstore vss
Bdet    det     vss     v = v(vrail) < (v(det) > 0.5 ? 0.9012 : 0.7013) ? 1 : 0
Bidle   idle    vss     v = v(vrail)*(1 - v(det))
Btrip   trip    vss     v = v(vstore)*v(det)
Brail   vrail   vstart  i = v(det)*(v(vrail) - v(vstart))*1m
Bstore  vstore  vstart  i = (1 - v(det))*(v(vstore) - v(vstart))*1m
Bdraw   vrail   vss     i = 1p
.ends zarect_start_switch

Vrail   vrail    0  0.6
Vstore  vstore   0  {vhold}
Vuvlo   uvlo_ok  0  0
Xdut    vrail  uvlo_ok  vstart  trip  vstore  0  zarect_start_switch
Vload   vstart  vstart_load  0
Rarms   vstart_load  0  50g

.include ../../tb/start_loads_measure.sp

.end
