compare measurement case, no strobe and an output that never resolves

* ----------------------------------------------------------------------------
* compare_measure_nostrobe.sp    no decision to read
* ----------------------------------------------------------------------------
* The strobe never rises and the output sits at half of vctl, so no
* decision, decision time or trip point may be printed. Vtrack and the trim
* sources carry the names that the measurement alters.

.param vctl=1.0 vlevel=0.4 elimit=1.5m s1=-1.5m
.param b4=1 b3=0 b2=0 b1=0 b0=0 trimpass=0
.csparam vctl_c={vctl} vlevel_c={vlevel} retry_c=0
.option method=gear reltol=1e-4

Vlevel   vsense   0  ac 1 pwl(0 0.4  2600n 0.4  2602n 0.403)
Vstrobe  strobe   0  0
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
Xdut     vsense  better  standin

.subckt standin vsense better
* track gates at a lifted level, about vsense plus three quarters of vctl
Vhold_gate  hold_gate  0  1.15
Vlive_gate  live_gate  0  1.15
Bheld    hsrc     0  V = v(vsense) - 0.007
Rheld    hsrc     held  10k
Cheld    held     0     100f
Blive    live     0  V = v(vsense)
Bbetter  better   0  V = {0.5*vctl}
.ends standin

.include ../../tb/compare_measure.sp

.end
