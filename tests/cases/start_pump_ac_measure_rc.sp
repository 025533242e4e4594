start pump AC measurement case, 4.12 fF beside 400 Mohm

* ----------------------------------------------------------------------------
* start_pump_ac_measure_rc.sp    a linear load with a known C and G
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- stand-in pump
* A conductance four orders below the susceptance, as the pump's.
.subckt fake_pump rf vstore vrail vss
Cin     rf      vss     4.12f
Rin     rf      vss     400meg
.ends fake_pump

Vrf     rf      0        dc 0 ac 1
Vstore  vstore  0        0.27
Vrail   vrail   0        0.8
Xpump   rf vstore vrail 0   fake_pump

.include ../../tb/start_pump_ac_measure.sp

.end
