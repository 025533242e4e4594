start pump AC measurement case, no source named Vrf

* ----------------------------------------------------------------------------
* start_pump_ac_measure_noprobe.sp    the rf source is absent
* ----------------------------------------------------------------------------

.subckt fake_pump rf vstore vrail vss
Cin     rf      vss     4.12f
Rin     rf      vss     400meg
.ends fake_pump

Vdrive  rf      0        dc 0 ac 1
Vstore  vstore  0        0.27
Vrail   vrail   0        0.8
Xpump   rf vstore vrail 0   fake_pump

.include ../../tb/start_pump_ac_measure.sp

.end
