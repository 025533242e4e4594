start pump RF measurement case, no current probe on rf

* ----------------------------------------------------------------------------
* start_pump_rf_measure_noprobe.sp    the pump's current is not read
* ----------------------------------------------------------------------------

.subckt fake_pump rf vstore vrail vss
Cin     rf      vss     5f
Rin     rf      vss     100k
.ends fake_pump

Vsrc    src     0        sin(0 0.35 915e6)
Rsrc    src     rf       50
Vstore  vstore  0        0.27
Vrail   vrail   0        0.8
Xpump   rf vstore vrail 0   fake_pump

.include ../../tb/start_pump_rf_measure.sp

.end
