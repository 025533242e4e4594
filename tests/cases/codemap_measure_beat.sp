code map measurement case, a drifting current over whole beat periods

* ----------------------------------------------------------------------------
* codemap_measure_beat.sp    window of four beat periods, with drift and beat
* ----------------------------------------------------------------------------

.param frf=915e6 code=19 vdd=1.0 t_freeze=0.8u
.csparam frf_c={frf}
.csparam code_c={code}
.csparam t_freeze_c={t_freeze}
.param beat={92/100.3n - frf}
.param tmax=40p window={4/beat}
.csparam tmax_c={tmax}
.csparam window_c={window}

* ---------------------------------------------------------------- stand-in front end
* After the freeze 1.1 uA, and from 0.8 us after it a ramp that reaches
* 0.2 uA at the run's end, one window and 1 ns later. On top of it 0.1 uA
* at the 2.248 MHz beat of the clock's 92nd harmonic with the carrier, and
* 5 uA of carrier. Each half of the window holds two beat periods, so the
* window's mean is 1.1 uA plus the ramp at the window's middle less half an
* RF cycle, 1.19999 uA, and its halves differ by 8.328% of it. A window of
* two clock periods would keep up to 0.07 uA of the beat. rf swings 0.3 V
* once frozen.
Iout    0        vstore   pwl(0 0.4u {t_freeze} 0.4u {t_freeze + 1n} 1.1u)
Iramp   0        vstore   pwl(0 0 {t_freeze + 0.8u} 0 {t_freeze + 0.8u + window + 1n} 0.2u)
Ibeat   0        vstore   sin(0 0.1u {beat})
Icarrier 0       vstore   sin(0 5u {frf})
Vsense  vsense   0        pwl(0 0.31 {t_freeze} 0.31 {t_freeze + 1n} 0.05)
Vamp    amp      0        pwl(0 0.5 {t_freeze} 0.5 {t_freeze + 1n} 0.3)
Brf     rf       0        v = v(amp)*sin(2*3.14159265*{frf}*time)
Rrf     rf       0        1k
Vload   load     0        {vdd}
Rload   load     vstore   10

.include ../../tb/codemap_measure.sp

.end
