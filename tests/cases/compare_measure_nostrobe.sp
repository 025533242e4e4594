compare measurement case, no strobe and an output that never resolves

* ----------------------------------------------------------------------------
* compare_measure_nostrobe.sp    no decision to read
* ----------------------------------------------------------------------------
* The strobe never rises and the output sits at half of vctl, so no
* decision, decision time or trip point may be printed.

.param vctl=1.0 elimit=1.5m s1=-1.5m track0=0
.param b4=1 b3=0 b2=0 b1=0 b0=0 trimpass=0
.csparam vctl_c={vctl}
.option method=gear reltol=1e-4

Vlevel   vsense   0  ac 1 pwl(0 0.4  2600n 0.4  2602n 0.403)
Vstrobe  strobe   0  0
Xdut     vsense  better  standin

.subckt standin vsense better
Bheld    hsrc     0  V = v(vsense) - 0.007
Rheld    hsrc     held  10k
Cheld    held     0     100f
Blive    live     0  V = v(vsense)
Bbetter  better   0  V = {0.5*vctl}
.ends standin

.include ../../tb/compare_measure.sp

.end
