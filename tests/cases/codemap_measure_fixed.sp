code map measurement case, a known delivered current and sense level

* ----------------------------------------------------------------------------
* codemap_measure_fixed.sp    known current into the load and vsense
* ----------------------------------------------------------------------------

.param frf=915e6 code=13 vdd=1.0
.csparam frf_c={frf}
.csparam code_c={code}

* ---------------------------------------------------------------- stand-in front end
* 1.2 uA into the 1.0 V load, vsense at 310 mV and rf swinging 0.5 V.
Iout    0        vstore   1.2u
Vsense  vsense   0        0.31
Vrf     rf       0        sin(0 0.5 {frf})
Vload   load     0        {vdd}
Rload   load     vstore   10

.include ../../tb/codemap_measure.sp

.end
