code map measurement case, a known delivered current and sense level

* ----------------------------------------------------------------------------
* codemap_measure_fixed.sp    known levels before and after the freeze
* ----------------------------------------------------------------------------

.param frf=915e6 code=13 vdd=1.0 t_freeze=0.8u
.csparam frf_c={frf}
.csparam code_c={code}
.csparam t_freeze_c={t_freeze}
.param tmax=40p window={2*100.3n}
.csparam tmax_c={tmax}
.csparam window_c={window}

* ---------------------------------------------------------------- stand-in front end
* Before the freeze 0.4 uA into the 1.0 V load, vsense at 310 mV and rf
* swinging 0.5 V; after it 1.2 uA, vsense at 50 mV and rf at 0.3 V. Reading
* either window from the wrong side of the freeze gives other figures.
Iout    0        vstore   pwl(0 0.4u {t_freeze} 0.4u {t_freeze + 1n} 1.2u)
Vsense  vsense   0        pwl(0 0.31 {t_freeze} 0.31 {t_freeze + 1n} 0.05)
Vamp    amp      0        pwl(0 0.5 {t_freeze} 0.5 {t_freeze + 1n} 0.3)
Brf     rf       0        v = v(amp)*sin(2*3.14159265*{frf}*time)
Rrf     rf       0        1k
Vload   load     0        {vdd}
Rload   load     vstore   10

.include ../../tb/codemap_measure.sp

.end
