sense settle measurement case, no vsense node

* ----------------------------------------------------------------------------
* sense_settle_missing.sp    the detector output is absent
* ----------------------------------------------------------------------------

.param frf=915e6 tstep=0.6u
.csparam frf_c={frf}
.csparam tstep_c={tstep}

Vother   other    0        0.25

.include ../../tb/sense_settle_measure.sp

.end
