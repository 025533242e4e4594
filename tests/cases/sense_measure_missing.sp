sense measurement case, no vsense node

* ----------------------------------------------------------------------------
* sense_measure_missing.sp    the detector output is absent
* ----------------------------------------------------------------------------

Vother   other    0        0.25

.include ../../tb/sense_measure.sp

.end
