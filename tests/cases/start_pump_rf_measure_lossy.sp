start pump RF measurement case, 2 fF beside 20 kohm through 50 ohm

* ----------------------------------------------------------------------------
* start_pump_rf_measure_lossy.sp    a conductance above the susceptance
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in pump
* 50 uS against 11.5 uS, the other order of the two parts. The source's
* 50 ohm leaves 0.34913 V on rf.
.subckt fake_pump rf vstore vrail vss
Cin     rf      vss     2f
Rin     rf      vss     20k
.ends fake_pump

Vsrc    src     0        sin(0 0.35 915e6)
Rsrc    src     rf_in    50
Vsense  rf_in   rf       0
Vstore  vstore  0        0.27
Vrail   vrail   0        0.8
Xpump   rf vstore vrail 0   fake_pump

.include ../../tb/start_pump_rf_measure.sp

.end
