startup measurement case, the worst step at 0.3 V

* ----------------------------------------------------------------------------
* startup_measure_early.sp    known step currents, worst early
* ----------------------------------------------------------------------------

.param frf=915e6
.csparam frf_c={frf}

* ---------------- stand-in front end
* The current into vstore is constant over each step: 100, 90, 20, 80, 70, 60, 50, 40, 30 nA.
.subckt fake_bank vss
Vgate4   gate4    vss  0.8
.ends fake_bank

.subckt fake_core rf vstore vss
Icharge  vss      vstore  pwl(0 100n 0.8u 100n 0.802u 90n 1.25u 90n 1.252u 20n 1.7u 20n 1.702u 80n 2.15u 80n 2.152u 70n 2.6u 70n 2.602u 60n 3.05u 60n 3.052u 50n 3.5u 50n 3.502u 40n 3.95u 40n 3.952u 30n 4.4u 30n)
Vrf      rf       vss  sin(0 0.3 {frf})
Xbank    vss      fake_bank
.ends fake_core

Vhold   hold     0        0.5
Rhold   hold     vstore   10
Xdut    rf  vstore  0  fake_core

.include ../../tb/startup_measure.sp

.end
