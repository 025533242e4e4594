start ramp measurement case, the rail moving ahead of each edge

* ----------------------------------------------------------------------------
* start_ramp_measure_snap.sp    the known case, the rail moving early
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in switch
* det is the detector's state, pass the share of the rail in vstart and out
* trip over vstore. The detector trips at 400 ms (50 ns either side), clears
* at 1200 ms and trips again at 1456 ms. vstart moves 200 ns to 1200 ns
* after the trip, 100 ns to 500 ns after the clear and 200 ns to 600 ns
* after 1510 ms, and ends 0.125% of the way to the rail. trip rises 100 ns
* to 300 ns after the trip, falls 60 ns to 110 ns after the clear and ends
* at 0.98 of vstore.
.subckt zarect_start_switch vrail uvlo_ok vstart trip vstore vss
Vdet    det     vss  pwl(0 0  0.39999995 0  0.40000005 1  1.19999995 1  1.20000005 0
+                        1.45599995 0  1.45600005 1)
Vpass   pass    vss  pwl(0 0  0.4000002 0  0.4000012 1  1.2000001 1  1.2000005 0
+                        1.4562 0  1.4572 1  1.5100002 1  1.5100006 0  1.515 0.00125)
Vout    out     vss  pwl(0 0  0.4000001 0  0.4000003 1  1.20000006 1  1.20000011 0
+                        1.4561 0  1.4562 1  1.515 0.98)
Bidle   idle    vss  v = v(vrail)*(1 - v(det))
Bstart  vstart  vss  v = v(vstore) + (v(vrail) - v(vstore))*v(pass)
Btrip   trip    vss  v = v(vstore)*v(out)
.ends zarect_start_switch

* ---------------------------------------------------------------- rail, store and release
* The rail falls 20 mV in the 300 ns from 200 ns before the trip, rises
* 20 mV in the 300 ns from 200 ns before the clear, and steps up 8 mV with
* uvlo_ok's 100 ns edge at 1510 ms. Its share dip reaches 0.94 V 2.2 us
* after the trip and its release dip 1.288 V.
Vrail   vrail    0  pwl(0 0.6  0.3999998 0.9999998  0.4000001 0.98  0.4000012 0.9800011
+                       0.4000022 0.9400021  0.4000222 0.9800221  0.40003 0.90003  0.40005 0.98005
+                       0.7 1.3  1.1999998 0.8000002  1.2000001 0.82  1.45 0.55  1.46 1.3
+                       1.51 1.3  1.5100001 1.308  1.5100006 1.308  1.5100016 1.288
+                       1.5100046 1.3  1.510007 1.275  1.51001 1.3)
Vstore  vstore   0  pwl(0 0.27  1450m 0.27  1460m 0.9)
Vuvlo   uvlo_ok  0  pwl(0 0  1510m 0  1510.0001m 0.9)
Xdut    vrail  uvlo_ok  vstart  trip  vstore  0  zarect_start_switch

.include ../../tb/start_ramp_measure.sp

.end
