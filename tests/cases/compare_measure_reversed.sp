compare measurement case, reversed worst edge, a negative trip point

* ----------------------------------------------------------------------------
* compare_measure_reversed.sp    the worst edge and the trip point reversed
* ----------------------------------------------------------------------------
* The trip point lies at -2.3 mV, so trial 1's step of -1.5 mV reads better
* and the down figure must say so; the trip search brackets it in
* [-2.375, -2.25] mV. Its steps are +1.4 mV and -1.1 mV, it rises 9.5 ns
* and falls 3.5 ns after the strobe, the tracked error is -0.25 mV, and
* 10 kohm with 50 fF give 0.2879 mV of kT/C noise on each side (0.4071 mV
* for two).
* In a trim search pass it reads better while the code on the trim lines is
* under 27.5, so the search keeps code 27 and the skew gives 28.

.param vctl=1.0 vlevel=0.4 elimit=1.5m s1=-1.5m trip=-2.3m
.param b4=1 b3=0 b2=0 b1=0 b0=0 trimpass=0
.csparam vctl_c={vctl} vlevel_c={vlevel} retry_c=0
.option method=gear reltol=1e-4

Vlevel   vsense   0  ac 1 pwl(0 {vlevel}  1000n {vlevel}  1002n {vlevel+s1}  1400n {vlevel+s1}  1402n 0.4014
+                     1800n 0.4014  1802n 0.4003  2200n 0.4003  2202n 0.4014  2600n 0.4014  2602n 0.403)
Vstrobe  strobe   0  pwl(0 0  1200n 0  1202n {vctl}  1300n {vctl}  1302n 0
+                     1600n 0  1602n {vctl}  1700n {vctl}  1702n 0
+                     2000n 0  2002n {vctl}  2100n {vctl}  2102n 0
+                     2400n 0  2402n {vctl}  2500n {vctl}  2502n 0
+                     2800n 0  2802n {vctl}  2900n {vctl}  2902n 0
+                     3200n 0  3202n {vctl}  3300n {vctl}  3302n 0)
Vshape   shape    0  pwl(0 0  1610n 0  1611n 1  2004n 1  2005n 0)
Vt1      t1win    0  pwl(0 0  1205n 0  1206n 1  1300n 1  1301n 0)
Vt0      t0win    0  pwl(0 0  905n 0  906n 1  1000n 1  1001n 0)
Vtrack   track    0  pwl(0 0  1n 0)
Vuvlo    uvlo_ok  0  pwl(0 0  1n 0)
* The block's boosted track gates, which the noise pass holds at the levels
* read in the transient through the bench's resistors.
Vgate_hold  gate_hold  0  0
Rgate_hold  gate_hold  xdut.hold_gate  1e15
Vgate_live  gate_live  0  0
Rgate_live  gate_live  xdut.live_gate  1e15
Vtrim4   trim4    0  {b4*vctl}
Vtrim3   trim3    0  {b3*vctl}
Vtrim2   trim2    0  {b2*vctl}
Vtrim1   trim1    0  {b1*vctl}
Vtrim0   trim0    0  {b0*vctl}
Vtrim_n4 trim_n4  0  {(1-b4)*vctl}
Vtrim_n3 trim_n3  0  {(1-b3)*vctl}
Vtrim_n2 trim_n2  0  {(1-b2)*vctl}
Vtrim_n1 trim_n1  0  {(1-b1)*vctl}
Vtrim_n0 trim_n0  0  {(1-b0)*vctl}

Xdut     vsense  strobe  shape  t1win  t0win  trim4 trim3 trim2 trim1 trim0  better  standin

.subckt standin vsense strobe shape t1win t0win trim4 trim3 trim2 trim1 trim0 better
* track gates at a lifted level, about vsense plus three quarters of vctl
Vhold_gate  hold_gate  0  1.15
Vlive_gate  live_gate  0  1.15
* held: 7 mV under live after the start track, 7.25 mV under it after the
* one-clock track of the 3 mV step.
Bheld    hsrc     0  V = 0.393 + (time > 2950n ? 0.00275 : 0)
Rheld    hsrc     held  10k
Cheld    held     0     50f
Blive    live     0  V = v(vsense)
Bcode    code     0  V = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/{vctl}
Bbetter  better   0  V = {vctl}*(v(shape) + v(t1win)*(v(vsense) > {vlevel + trip} ? 1 : 0)
+                           + v(t0win)*{trimpass}*(v(code) < 27.5 ? 1 : 0))
.ends standin

.include ../../tb/compare_measure.sp

.end
