zarect sense bench, level held over a search

* ----------------------------------------------------------------------------
* sense.sp    vsense over 11 us with en high
* ----------------------------------------------------------------------------

.param frf=915e6
.param vrf=0.57

* ---------------------------------------------------------------- RF drive
Vrf      rf_src   0        sin(0 {vrf} {frf})
Rrf      rf_src   rf       10

* ---------------------------------------------------------------- control
* vstore at the corner's control level. The compare starts as at power-up:
* uvlo_ok rises at 20 ns and track at 25 ns, and one strobe from 100 ns to
* 120 ns, with track low, sets its boosted track gates at the settled
* vsense. track is high again until 0.5 us, as in the start phase, and
* strobe stays low from then on, so the live side tracks.
Vstore   vstore   0        {vctl}
Ven      en_src   0        pwl(0 0 10n 0 12n {vctl})
Ren      en_src   en       1k
Vtrack   track_src  0      pwl(0 0 25n 0 27n {vctl} 100n {vctl} 102n 0 120n 0 122n {vctl}
+                              0.5u {vctl} 0.502u 0)
Rtrack   track_src  track  1k
Vstrobe  strobe_src 0      pwl(0 0 100n 0 102n {vctl} 120n {vctl} 122n 0)
Rstrobe  strobe_src strobe 1k
Vuvlo    uvlo_src   0      pwl(0 0 20n 0 22n {vctl})
Ruvlo    uvlo_src   uvlo_ok 1k

* ---------------------------------------------------------------- device and load
Xsense    rf      en     vsense  vstore  0   zarect_sense
Xcompare  vsense  track  strobe  better  0 0 0 0 0  vstore vstore vstore vstore vstore  uvlo_ok  vstore  0  zarect_compare

* ---------------------------------------------------------------- measurement
.include tb/sense_measure.sp

.end
