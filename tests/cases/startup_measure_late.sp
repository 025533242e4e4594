startup measurement case, the worst step at 0.8 V

* ----------------------------------------------------------------------------
* startup_measure_late.sp    known step currents, worst late
* ----------------------------------------------------------------------------

.param frf=915e6
.csparam frf_c={frf}

* ---------------- stand-in front end
* The current into vstore is constant over each step: 30, 40, 50, 60, 70, 80, 90, 10, 100 nA.
.subckt fake_bank vss
Vgate4   gate4    vss  0.8
.ends fake_bank

.subckt fake_core rf vstore vss
Icharge  vss      vstore  pwl(0 30n 0.8u 30n 0.802u 40n 1.25u 40n 1.252u 50n 1.7u 50n 1.702u 60n 2.15u 60n 2.152u 70n 2.6u 70n 2.602u 80n 3.05u 80n 3.052u 90n 3.5u 90n 3.502u 10n 3.95u 10n 3.952u 100n 4.4u 100n)
Vrf      rf       vss  sin(0 0.3 {frf})
Xbank    vss      fake_bank
.ends fake_core

Vhold   hold     0        0.5
Rhold   hold     vstore   10
Xdut    rf  vstore  0  fake_core

.include ../../tb/startup_measure.sp

.end
