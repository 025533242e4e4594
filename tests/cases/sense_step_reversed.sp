sense step measurement case, undershoot, lower level without DC path, load switched in

* ----------------------------------------------------------------------------
* sense_step_reversed.sp    the signs and orders of the known case reversed
* ----------------------------------------------------------------------------

.param frf=915e6 vrf=0.57 rsrc=10 lsb=5.2e-15 dc_path=1
.csparam frf_c={frf}
.csparam vrf_c={vrf}
.csparam rsrc_c={rsrc}
.csparam lsb_c={lsb}
.csparam dc_path_c={dc_path}

* ---------------------------------------------------------------- rf load
* 200 kohm takes 0.81225 uW. 1.3 fF is switched in when en falls.
Vrf      rf_src   0        sin(0 {vrf} {frf})
Rrf      rf_src   rf       {rsrc}
Rload    rf       0        200k
Cfixed   rf       0        10f
Cextra   rf       extra    1.3f
Sextra   extra    0        0  en  enswitch
.model enswitch sw(vt=-0.5 vh=0 ron=1 roff=1e15)
Ven      en       0        pwl(0 1.0 1.10u 1.0 1.102u 0)

* ---------------------------------------------------------------- levels
* A 25 ns fall from 0.40 V, 0.34 V before the step, 0.3 mV below the final
* 0.30 V until 0.95 us, 0.5 mV of ripple, the level 0.6 mV lower through the
* antenna's capacitor, and 150 fF for the compare block.
Bsense   vsense   0        V = ((time < 0.25e-6) ? 0.40 : (time < 0.40e-6) ? 0.40*exp(-(time - 0.25e-6)/25e-9) :
+                              (time < 0.60e-6) ? 0.34 : (time < 0.95e-6) ? 0.2997 : 0.30 + ((time > 1.0e-6) ? 2.5e-4*sin(2*3.14159265*frf*time) : 0))
+                              - (dc_path ? 0 : 0.6e-3)
Vprobe   vsense   vsense_load 0
Ccompare vsense_load 0     150f

.include ../../tb/sense_step_measure.sp

.end
