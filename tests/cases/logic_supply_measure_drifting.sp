logic supply measurement case, a draw that drifts

* ----------------------------------------------------------------------------
* logic_supply_measure_drifting.sp    a draw rising 13% over the last fifth
* ----------------------------------------------------------------------------

.param tstop=4u
.csparam tstop_c={tstop}

* ---------------------------------------------------------------- stand-in switch
* The draw rises from 1 nA to 3 nA over the run, 13% over its last fifth.
* Every held line sits at its locked level but trim2_h, 3 mV above vss, and
* run_h, 2 mV below vstore; vlogic sits at 1 mV and rst_n at 0.5 mV.
Vstore  supply   0        0.94
Rstore  supply   vstore   10
Idraw   vstore   0        pwl(0 1n 4u 3n)
Vrun    vstore   run_h    2m
Vvlogic vlogic   0        1m
Vrst    rst_n    0        0.5m
Vt4     trim4_h  0        0
Vt3     trim3_h  0        0
Vt2     trim2_h  0        3m
Vt1     trim1_h  0        0
Vt0     trim0_h  0        0
Vtn4    trim_n4_h 0       0
Vtn3    trim_n3_h 0       0
Vtn2    trim_n2_h 0       0
Vtn1    trim_n1_h 0       0
Vtn0    trim_n0_h 0       0
Vstrobe strobe_h 0        0
Vtrack  track_h  0        0
Vsense  sense_en_h 0      0
Vc4     code4_h  0        0
Vc3     vstore   code3_h  0
Vc2     vstore   code2_h  0
Vc1     code1_h  0        0
Vc0     code0_h  0        0

.include ../../tb/logic_supply_measure.sp

.end
