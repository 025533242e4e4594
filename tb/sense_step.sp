zarect sense step bench, fall, settling, ripple and an antenna with no DC return

* ----------------------------------------------------------------------------
* sense_step.sp    sense detector falls, ripple and rf load at one amplitude
* ----------------------------------------------------------------------------

.param frf=915e6
.param vrf=0.57
.param vstep=0.05
.param rsrc=10
* lsb is the drawn bank's LSB at tt, in which the rf load change is judged.
.param lsb=2.76e-15
.param dc_path=1
.csparam frf_c={frf}
.csparam vrf_c={vrf}
.csparam rsrc_c={rsrc}
.csparam lsb_c={lsb}
.csparam dc_path_c={dc_path}

* ---------------------------------------------------------------- RF drive
* The envelope holds vrf, falls to 40% so that both diodes stay off while the
* bleed discharges, returns to vrf+vstep and steps down to vrf. The 5 ns edges
* stand for the loaded Q of the tuned node.
Venv     env      0        pwl(0 {vrf} 0.25u {vrf} 0.255u {0.4*vrf} 0.40u {0.4*vrf}
+                              0.405u {vrf+vstep} 0.60u {vrf+vstep} 0.605u {vrf})
Brf      rf_src   0        V = v(env)*sin(2*3.14159265*frf*time)

* dc_path returns rf to ground through the source, or with dc_path=0 feeds
* it through the antenna's series capacitor. The 1 Tohm stands for pad
* leakage and gives rf an operating point in the second case.
Rrf      rf_src   rf       {dc_path ? rsrc : 1T}
Rrf_ac   rf_src   ant_ac   {dc_path ? 1T : rsrc}
Cant_ac  ant_ac   rf       100p
Rleak_ac rf       0        1T

* ---------------------------------------------------------------- control
* vstore at the corner's control level. The compare starts as at power-up:
* uvlo_ok rises at 20 ns and track at 25 ns, and one strobe from 100 ns to
* 120 ns, with track low, sets its boosted track gates at the settled
* vsense. track is high again until 0.5 us, so the fall to 40% discharges
* both compare sides, and strobe stays low from then on, so the live side
* always tracks.
Vstore   vstore   0        {vctl}
Ven      en_src   0        pwl(0 0 10n 0 12n {vctl} 1.10u {vctl} 1.102u 0)
Ren      en_src   en       1k
Vtrack   track_src  0      pwl(0 0 25n 0 27n {vctl} 100n {vctl} 102n 0 120n 0 122n {vctl}
+                              0.50u {vctl} 0.502u 0)
Rtrack   track_src  track  1k
Vstrobe  strobe_src 0      pwl(0 0 100n 0 102n {vctl} 120n {vctl} 122n 0)
Rstrobe  strobe_src strobe 1k
Vuvlo    uvlo_src   0      pwl(0 0 20n 0 22n {vctl})
Ruvlo    uvlo_src   uvlo_ok 1k

* ---------------------------------------------------------------- device and load
* Vprobe reads the charge that the compare block takes from vsense.
Xsense       rf     en  vsense     vstore  0  zarect_sense
Vprobe       vsense vsense_load 0
Xcompare     vsense_load  track  strobe  better  0 0 0 0 0  vstore vstore vstore vstore vstore  uvlo_ok  vstore  0  zarect_compare

* ---------------------------------------------------------------- measurement
.include tb/sense_step_measure.sp

.end
