start ramp measurement case, trip output held at vss

* ----------------------------------------------------------------------------
* start_ramp_measure_stuck.sp    the known case with trip at vss
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in switch
* det is the detector's state, pass the share of the rail in vstart and out
* trip over vstore. The detector trips at 400 ms (50 ns either side), clears
* at 1200 ms and trips again at 1456 ms. vstart moves 200 ns to 1200 ns
* after the trip, 100 ns to 500 ns after the clear and 200 ns to 600 ns
* after 1510 ms, and ends 0.125% of the way to the rail. trip never leaves
* vss.
.subckt zarect_start_switch vrail uvlo_ok vstart trip vstore vss
Vdet    det     vss  pwl(0 0  0.39999995 0  0.40000005 1  1.19999995 1  1.20000005 0
+                        1.45599995 0  1.45600005 1)
Vpass   pass    vss  pwl(0 0  0.4000002 0  0.4000012 1  1.2000001 1  1.2000005 0
+                        1.4562 0  1.4572 1  1.5100002 1  1.5100006 0  1.515 0.00125)
Vout    out     vss  0
Bidle   idle    vss  v = v(vrail)*(1 - v(det))
Bstart  vstart  vss  v = v(vstore) + (v(vrail) - v(vstore))*v(pass)
Btrip   trip    vss  v = v(vstore)*v(out)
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
