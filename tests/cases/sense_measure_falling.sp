sense measurement case, a level that falls by 0.4 mV

* ----------------------------------------------------------------------------
* sense_measure_falling.sp    vsense steps down between the two windows
* ----------------------------------------------------------------------------

Vsense   vsense   0        pwl(0 0.30 5u 0.30 5.001u 0.2996)

.include ../../tb/sense_measure.sp

.end
