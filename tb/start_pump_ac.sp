zarect start pump bench, small-signal load on rf at 915 MHz

* ----------------------------------------------------------------------------
* start_pump_ac.sp    pump's capacitance and conductance on rf, waiting rail
* ----------------------------------------------------------------------------

.param vstore_dc=0.27 vrail_dc=0.8

* ---------------------------------------------------------------- drive and rails
Vrf     rf      0        dc 0 ac 1
Vstore  vstore  0        {vstore_dc}
Vrail   vrail   0        {vrail_dc}

* ---------------------------------------------------------------- inner node bias
* The bare pump has no operating point: a kit MIM's 55 mohm beside a store
* held by diodes alone (1e-15 S) loses that conductance to rounding. Every
* inner node is therefore biased through 1 Gohm, open at 915 MHz, the stores
* at an even split of the lift and the pump nodes halfway between theirs.
Vb1     b1      0        {vstore_dc + 0.125*(vrail_dc - vstore_dc)}
Vb2     b2      0        {vstore_dc + 0.250*(vrail_dc - vstore_dc)}
Vb3     b3      0        {vstore_dc + 0.375*(vrail_dc - vstore_dc)}
Vb4     b4      0        {vstore_dc + 0.500*(vrail_dc - vstore_dc)}
Vb5     b5      0        {vstore_dc + 0.625*(vrail_dc - vstore_dc)}
Vb6     b6      0        {vstore_dc + 0.750*(vrail_dc - vstore_dc)}
Vb7     b7      0        {vstore_dc + 0.875*(vrail_dc - vstore_dc)}
Rb1     b1      xpump.p1 1g
Rb2     b2      xpump.v1 1g
Rb3     b3      xpump.p2 1g
Rb4     b4      xpump.v2 1g
Rb5     b5      xpump.p3 1g
Rb6     b6      xpump.v3 1g
Rb7     b7      xpump.p4 1g

* ---------------------------------------------------------------- device
Xpump   rf vstore vrail 0   zarect_start_pump

* ---------------------------------------------------------------- measurement
.include tb/start_pump_ac_measure.sp

.end
