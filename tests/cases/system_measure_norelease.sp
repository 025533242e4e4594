system measurement case, freeze with no release

* ----------------------------------------------------------------------------
* system_measure_norelease.sp    uvlo_ok never rises
* ----------------------------------------------------------------------------

.param tstop=14u frf=915e6 vdd=1.0 pav_dbm=-18
.csparam tstop_c={tstop}
.csparam frf_c={frf}
.csparam vdd_c={vdd}
.csparam pav_dbm_c={pav_dbm}
.param window={2*100.3n}
.csparam window_c={window}

* ---------------------------------------------------------------- stand-in front end
* The same waveforms as the freeze case, but uvlo_ok never rises.
.subckt fake_compare vss
Vheld    held     vss  0.2505
.ends fake_compare

.subckt fake_core vss
Xcompare vss  fake_compare
.ends fake_core

.subckt fake_top rf vstore vss
Vuvlo    uvlo_ok  vss  0
Vrun     run      vss  pwl(0 0 10n 0 12n 1.0 2.360u 1.0 2.362u 0)
Vclkg    clk_g    vss  pulse(0 1.0 50n 2n 2n 48n 100n)
Vstrobe  strobe   vss  pwl(0 0 1.850u 0 1.852u 1.0 1.950u 1.0 1.952u 0 2.250u 0 2.252u 1.0 2.350u 1.0 2.352u 0)
Vcode4   code4    vss  1.0
Vcode3   code3    vss  0
Vcode2   code2    vss  1.0
Vcode1   code1    vss  0
Vcode0   code0    vss  1.0
Vtrim4   trim4    vss  1.0
Vtrim3   trim3    vss  0
Vtrim2   trim2    vss  0
Vtrim1   trim1    vss  1.0
Vtrim0   trim0    vss  1.0
Vsense   vsense   vss  0.25
Vtrack   track    vss  pwl(0 0 1.100u 0 1.102u 1.0 1.600u 1.0 1.602u 0)
Xcore    vss      fake_core
Iout     vss      vstore  1.5u
Rrf      rf       vss  1k
.ends fake_top

Vload   load     0        pwl(0 0.75 0.25u 1.0)
Rload   load     vstore   10
Xdut    rf  vstore  0  fake_top

.include ../../tb/system_measure.sp

.end
