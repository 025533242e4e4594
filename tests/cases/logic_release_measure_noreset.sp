logic release measurement case, rst_n never rising

* ----------------------------------------------------------------------------
* logic_release_measure_noreset.sp    a release whose reset never ends
* ----------------------------------------------------------------------------

.param tstop=2.5u start_code=14
.csparam tstop_c={tstop}
.csparam start_code_c={start_code}

* ---------------------------------------------------------------- stand-in switch and logic
* vstore at 0.9 V. uvlo_ok rises at 1.2001 us. vlogic sits at 2 mV, ramps
* from 1.2 us to 0.885 V at 1.24 us, so it reaches 0.81 V 36.602 ns after
* 1.2 us, and dips to 0.86 V at 1.6 us for 2 ns. rst_n stays at 1 mV, so
* the reset never ends and the run gives no figure. The code lines hold 14
* and run is high. track_h is 4 mV above vss while rst_n is low, run_h is at
* vstore, every other held line at vss. clk_g falls at 1.3 us and rises
* every 100 ns from 1.3501 us. sense_en_h and track_h rise 5 ns after the
* third rise, track_h falls 5 ns after the sixth and strobe_h rises 5 ns
* after the seventh. The switch draws 10 uA.
Vvs     vstore   0        0.9
Vsw     vstore   vsw      0
Isw     vsw      0        10u
Vuvlo   uvlo_ok  0        pwl(0 0 1.2u 0 1.2002u 0.9)
Vvlogic vlogic   0        pwl(0 2m 1.2u 2m 1.24u 0.885 1.599u 0.885 1.6u 0.86 1.601u 0.885)
Vrst    rst_n    0        1m
Vc4     code4    0        0
Vc3     code3    0        0.9
Vc2     code2    0        0.9
Vc1     code1    0        0.9
Vc0     code0    0        0
Vrun    run      0        0.9
Vrunh   run_h    0        0.9
Vclkg   clk_g    0        pulse(0.9 0 1.3u 0.1n 0.1n 49.9n 100n)
Vsense  sense_en_h 0      pwl(0 0 1.5552u 0 1.5554u 0.9)
Vtrack  track_h  0        pwl(0 4m 1.2801u 4m 1.2803u 0 1.5552u 0 1.5554u 0.9 1.8552u 0.9 1.8554u 0)
Vstrobe strobe_h 0        pwl(0 0 1.9552u 0 1.9554u 0.9)
Vt4     trim4_h  0        0
Vt3     trim3_h  0        0
Vt2     trim2_h  0        0
Vt1     trim1_h  0        0
Vt0     trim0_h  0        0
Vtn4    trim_n4_h 0       0
Vtn3    trim_n3_h 0       0
Vtn2    trim_n2_h 0       0
Vtn1    trim_n1_h 0       0
Vtn0    trim_n0_h 0       0

.include ../../tb/logic_release_measure.sp

.end
