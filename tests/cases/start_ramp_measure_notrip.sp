start ramp measurement case, a detector that never trips

* ----------------------------------------------------------------------------
* start_ramp_measure_notrip.sp    the detector stays untripped
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in switch
* The detector stays untripped through the ramp and the release, so vstart
* stays at vstore and trip at vss.
.subckt zarect_start_switch vrail uvlo_ok vstart trip vstore vss
Bidle   idle    vss  v = v(vrail)
Bstart  vstart  vss  v = v(vstore)
Btrip   trip    vss  v = 0
.ends zarect_start_switch

* ---------------------------------------------------------------- rail, store and release
* The rail, its dips and the release of the known case.
Vrail   vrail    0  pwl(0 0.6  0.4000012 1.0000012  0.4000022 0.9600022  0.4000222 1.0000222
+                       0.40003 0.92003  0.40005 1.00005  0.7 1.3  1.45 0.55  1.46 1.3
+                       1.5100006 1.3  1.5100016 1.288  1.5100046 1.3  1.510007 1.275  1.51001 1.3)
Vstore  vstore   0  pwl(0 0.27  1450m 0.27  1460m 0.9)
Vuvlo   uvlo_ok  0  pwl(0 0  1510m 0  1510.0001m 0.9)
Xdut    vrail  uvlo_ok  vstart  trip  vstore  0  zarect_start_switch

.include ../../tb/start_ramp_measure.sp

.end
