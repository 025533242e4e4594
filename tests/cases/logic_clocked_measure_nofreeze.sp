logic clocked measurement case, no freeze

* ----------------------------------------------------------------------------
* logic_clocked_measure_nofreeze.sp    run never falls, so no figure
* ----------------------------------------------------------------------------

.param reltol=1e-3 tmax=5n
.csparam vctl_c=1.0
.csparam reltol_c={reltol}
.csparam tmax_c={tmax}

* ---------------------------------------------------------------- stand-in logic
* uvlo_ok rises at 0.825 us and run falls at 4.0 us. clk_g rises every 100 ns
* from 0.9 us, 32 times before run crosses half of vctl, and the logic draws
* 12 uA from the release to the freeze and 40 nA otherwise.
Vuvlo    uvlo_ok  0        pwl(0 0 0.825u 0 0.827u 1.0)
Vrun     run      0        1.0
Vclkg    clk_g    0        pulse(1.0 0 0.85u 1n 1n 49n 100n)
Vlogic   vlogic   0        1.0
Ileak    vlogic   0        40n
Iclocked vlogic   0        pwl(0 0 0.826u 0 0.8261u 11.96u 4.001u 11.96u 4.0011u 0)

.include ../../tb/logic_clocked_measure.sp

.end
