sense settle measurement case, level below its final value at 300 ns

* ----------------------------------------------------------------------------
* sense_settle_under.sp    stand-in levels that settle from below
* ----------------------------------------------------------------------------

.param frf=915e6 tstep=0.3u
.csparam frf_c={frf}
.csparam tstep_c={tstep}

* ---------------------------------------------------------------- levels
* 0.24 V before the step, 0.3 mV below the final 0.20 V until 0.35 us after
* it.
Bsense   vsense   0        V = (time < tstep) ? 0.24 : (time < tstep + 0.35e-6) ? 0.1997 : 0.20

.include ../../tb/sense_settle_measure.sp

.end
