start pump AC measurement case, 1 fF beside 10 kohm

* ----------------------------------------------------------------------------
* start_pump_ac_measure_lossy.sp    a conductance above the susceptance
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in pump
* 100 uS against 5.75 uS, so that a real part read as the imaginary one
* moves both figures by more than a decade.
.subckt fake_pump rf vstore vrail vss
Cin     rf      vss     1f
Rin     rf      vss     10k
.ends fake_pump

Vrf     rf      0        dc 0 ac 1
Vstore  vstore  0        0.27
Vrail   vrail   0        0.8
Xpump   rf vstore vrail 0   fake_pump

.include ../../tb/start_pump_ac_measure.sp

.end
