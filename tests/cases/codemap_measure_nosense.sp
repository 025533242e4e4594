code map measurement case, no sense level to read

* ----------------------------------------------------------------------------
* codemap_measure_nosense.sp    a front end without vsense
* ----------------------------------------------------------------------------

.param frf=915e6 code=13 vdd=1.0 t_freeze=0.8u
.csparam frf_c={frf}
.csparam code_c={code}
.csparam t_freeze_c={t_freeze}
.param tmax=40p window={2*100.3n}
.csparam tmax_c={tmax}
.csparam window_c={window}

* ---------------------------------------------------------------- stand-in front end
* 1.2 uA into the 1.0 V load, vsense at 310 mV and rf swinging 0.5 V.
Iout    0        vstore   1.2u
Vsense  other    0        0.31
Vrf     rf       0        sin(0 0.5 {frf})
Vload   load     0        {vdd}
Rload   load     vstore   10

.include ../../tb/codemap_measure.sp

.end
