start pump RF measurement case, 5 fF beside 100 kohm through 50 ohm

* ----------------------------------------------------------------------------
* start_pump_rf_measure_rc.sp    a linear load with a known C and G
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in pump
* 10 uS against 28.7 uS. The source's 50 ohm leaves 0.34982 V on rf.
.subckt fake_pump rf vstore vrail vss
Cin     rf      vss     5f
Rin     rf      vss     100k
.ends fake_pump

Vsrc    src     0        sin(0 0.35 915e6)
Rsrc    src     rf_in    50
Vsense  rf_in   rf       0
Vstore  vstore  0        0.27
Vrail   vrail   0        0.8
Xpump   rf vstore vrail 0   fake_pump

.include ../../tb/start_pump_rf_measure.sp

.end
