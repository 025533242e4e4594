start loads measurement case, no idle node in the detector

* ----------------------------------------------------------------------------
* start_loads_measure_noidle.sp    the detector's idle node is absent
* ----------------------------------------------------------------------------

.param vhold=0.27
.csparam vhold_c={vhold}

* ---------------------------------------------------------------- stand-in switch
* The early-peak case with its idle node named ready.
.subckt zarect_start_switch vrail uvlo_ok vstart trip vstore vss
Bdet    det     vss     v = v(vrail) > (v(det) > 0.5 ? 0.7013 : 0.9012) ? 1 : 0
Bready  ready   vss     v = v(vrail)*(1 - v(det))
Btrip   trip    vss     v = v(vstore)*v(det)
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
