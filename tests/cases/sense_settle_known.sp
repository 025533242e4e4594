sense settle measurement case, known levels before and after the step

* ----------------------------------------------------------------------------
* sense_settle_known.sp    stand-in levels with known figures
* ----------------------------------------------------------------------------

.param frf=915e6 tstep=0.6u
.csparam frf_c={frf}
.csparam tstep_c={tstep}

* ---------------------------------------------------------------- levels
* 0.30 V before the step, 0.2 mV above the final 0.25 V until 0.35 us after
* it, and 0.2 mV of ripple from 0.4 us after it.
Bsense   vsense   0        V = (time < tstep) ? 0.30 : (time < tstep + 0.35e-6) ? 0.2502 :
+                              0.25 + ((time > tstep + 0.4e-6) ? 1e-4*sin(2*3.14159265*frf*time) : 0)

.include ../../tb/sense_settle_measure.sp

.end
