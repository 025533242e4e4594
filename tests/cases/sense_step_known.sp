sense step measurement case, known fall, settling, ripple and load

* ----------------------------------------------------------------------------
* sense_step_known.sp    stand-in levels with known figures
* ----------------------------------------------------------------------------

.param frf=915e6 vrf=0.57 rsrc=10 lsb=5.2e-15 dc_path=1
.csparam frf_c={frf}
.csparam vrf_c={vrf}
.csparam rsrc_c={rsrc}
.csparam lsb_c={lsb}
.csparam dc_path_c={dc_path}

* ---------------------------------------------------------------- rf load
* 100 kohm takes 1.6245 uW. 2.6 fF of the 12.6 fF is switched out with en.
Vrf      rf_src   0        sin(0 {vrf} {frf})
Rrf      rf_src   rf       {rsrc}
Rload    rf       0        100k
Cfixed   rf       0        10f
Cextra   rf       extra    2.6f
Sextra   extra    0        en  0  enswitch
.model enswitch sw(vt=0.5 vh=0 ron=1 roff=1e15)
Ven      en       0        pwl(0 1.0 1.10u 1.0 1.102u 0)

* ---------------------------------------------------------------- levels
* 0.25 V, a fall with a 50 ns time constant, 0.30 V before the step, 0.2 mV
* above the final 0.25 V until 0.95 us, and 0.2 mV of ripple from 1.0 us.
* Through the antenna's capacitor (dc_path=0) the level sits 0.4 mV higher,
* and 300 fF stands for the compare block.
Bsense   vsense   0        V = ((time < 0.25e-6) ? 0.25 : (time < 0.40e-6) ? 0.25*exp(-(time - 0.25e-6)/50e-9) :
+                              (time < 0.60e-6) ? 0.30 : (time < 0.95e-6) ? 0.2502 : 0.25 + ((time > 1.0e-6) ? 1e-4*sin(2*3.14159265*frf*time) : 0))
+                              + (dc_path ? 0 : 0.4e-3)
Vprobe   vsense   vsense_load 0
Ccompare vsense_load 0     300f

.include ../../tb/sense_step_measure.sp

.end
