sense measurement case, a level that rises by 0.3 mV

* ----------------------------------------------------------------------------
* sense_measure_rising.sp    vsense steps up between the two windows
* ----------------------------------------------------------------------------

Vsense   vsense   0        pwl(0 0.25 5u 0.25 5.001u 0.2503)

.include ../../tb/sense_measure.sp

.end
