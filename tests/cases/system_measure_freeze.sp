system measurement case, release at 1 us and freeze after the trim and two trials

* ----------------------------------------------------------------------------
* system_measure_freeze.sp    known waveforms for the system measurement
* ----------------------------------------------------------------------------

.param tstop=14u frf=915e6 vdd=1.0 pav_dbm=-18
.csparam tstop_c={tstop}
.csparam frf_c={frf}
.csparam vdd_c={vdd}
.csparam pav_dbm_c={pav_dbm}
.param window={2*100.3n}
.csparam window_c={window}

* ---------------------------------------------------------------- stand-in front end
* vstore crosses 0.9 V at 0.15 us and the release comes at 1.001 us. clk_g
* rises at 1.051 us and every 100 ns after, five trim strobes come 200 ns
* apart and two trial strobes 400 ns apart, and the freeze follows the
* twenty-fourth clk_g rise, with code 21, trim 19 and 1.5 uA into the load,
* which takes 0.6 uA until the freeze.
* clk_g rises ten times before the release, and the hold sits 0.5 mV above
* vsense when track falls for the sixth time, at 2.6 us.
.subckt fake_compare vss
Vheld    held     vss  0.2505
.ends fake_compare

.subckt fake_core vss
Xcompare vss  fake_compare
.ends fake_core

.subckt fake_top rf vstore vss
Vuvlo    uvlo_ok  vss  pwl(0 0 1.0u 0 1.002u 1.0)
Vrun     run      vss  pwl(0 0 10n 0 12n 1.0 3.360u 1.0 3.362u 0)
Vclkg    clk_g    vss  pulse(0 1.0 50n 2n 2n 48n 100n)
Vstrobe  strobe   vss  pwl(0 0 1.620u 0 1.622u 1.0 1.680u 1.0 1.682u 0 1.820u 0 1.822u 1.0 1.880u 1.0 1.882u 0
+                         2.020u 0 2.022u 1.0 2.080u 1.0 2.082u 0 2.220u 0 2.222u 1.0 2.280u 1.0 2.282u 0
+                         2.420u 0 2.422u 1.0 2.480u 1.0 2.482u 0
+                         2.850u 0 2.852u 1.0 2.950u 1.0 2.952u 0 3.250u 0 3.252u 1.0 3.350u 1.0 3.352u 0)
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
Vtrack   track    vss  pwl(0 0 1.100u 0 1.102u 1.0 1.600u 1.0 1.602u 0 1.700u 0 1.702u 1.0 1.800u 1.0 1.802u 0
+                         1.900u 0 1.902u 1.0 2.000u 1.0 2.002u 0 2.100u 0 2.102u 1.0 2.200u 1.0 2.202u 0
+                         2.300u 0 2.302u 1.0 2.400u 1.0 2.402u 0 2.500u 0 2.502u 1.0 2.600u 1.0 2.602u 0)
Xcore    vss      fake_core
Iout     vss      vstore  pwl(0 0.6u 3.36u 0.6u 3.362u 1.5u)
Rrf      rf       vss  1k
.ends fake_top

Vload   load     0        pwl(0 0.75 0.25u 1.0)
Rload   load     vstore   10
Xdut    rf  vstore  0  fake_top

.include ../../tb/system_measure.sp

.end
