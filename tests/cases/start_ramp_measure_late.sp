start ramp measurement case, trip at 1.1 V, clear at 0.9 V, vstart ahead of the state

* ----------------------------------------------------------------------------
* start_ramp_measure_late.sp    trip at 1.1 V and 500 ms, late dips
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in switch
* det is the detector's state, pass the share of the rail in vstart and out
* trip over vstore. The detector trips at 500 ms (100 ns either side),
* clears at 1100 ms and trips again at 1457.5 ms. vstart moves from 300 ns
* before the trip to 1.7 us after it, 500 ns to 1750 ns after the clear and
* 300 ns to 1300 ns after the release, and ends 0.125% of the way below
* vstore. trip rises 2 us to 2.5 us after the trip, falls 300 ns to 100 ns
* before the clear and ends at 0.95 of vstore.
.subckt zarect_start_switch vrail uvlo_ok vstart trip vstore vss
Vdet    det     vss  pwl(0 0  0.4999999 0  0.5000001 1  1.0999999 1  1.1000001 0
+                        1.4574 0  1.4576 1)
Vpass   pass    vss  pwl(0 0  0.4999997 0  0.5000017 1  1.1000005 1  1.10000175 0
+                        1.4577 0  1.4587 1  1.5100054 1  1.5100064 0  1.515 -0.00125)
Vout    out     vss  pwl(0 0  0.500002 0  0.5000025 1  1.0999997 1  1.0999999 0
+                        1.4578 0  1.4579 1  1.515 0.95)
Bidle   idle    vss  v = v(vrail)*(1 - v(det))
Bstart  vstart  vss  v = v(vstore) + (v(vrail) - v(vstore))*v(pass)
Btrip   trip    vss  v = v(vstore)*v(out)
.ends zarect_start_switch

* ---------------------------------------------------------------- rail, store and release
* The rail follows the deck's source at 1 V/s. Its share dip is deepest,
* 30 mV, 4.4 us after the trip, near the end of the 5 us window, and it
* falls 60 mV 4.97 us after the trip, just past the window. uvlo_ok
* crosses 0.45 V at 1510.0051 ms, where a time printed to six digits would
* round up by 4.9 us. The release dip is deepest, 20 mV, 4.6 us after it,
* and 50 mV at 7 us.
Vrail   vrail    0  pwl(0 0.6  0.5000017 1.1000017  0.5000044 1.0700044  0.5000048 1.0900048
+                       0.50000492 1.09000492  0.50000497 1.04000497  0.50003 1.10003
+                       0.7 1.3  1.45 0.55  1.46 1.3
+                       1.5100064 1.3  1.5100077 1.295  1.5100097 1.28  1.51001 1.29
+                       1.5100103 1.29  1.5100121 1.25  1.5100171 1.3)
Vstore  vstore   0  pwl(0 0.27  1450m 0.27  1460m 0.9)
Vuvlo   uvlo_ok  0  pwl(0 0  1.510005 0  1.5100052 0.9)
Xdut    vrail  uvlo_ok  vstart  trip  vstore  0  zarect_start_switch

.include ../../tb/start_ramp_measure.sp

.end
