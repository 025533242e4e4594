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
Icharge  vss      vstore  pwl(0 100n 0.8u 100n 0.802u 90n 1.4u 90n 1.402u 20n 2u 20n 2.002u 80n 2.6u 80n 2.602u 70n 3.2u 70n 3.202u 60n 3.8u 60n 3.802u 50n 4.4u 50n 4.402u 40n 5u 40n 5.002u 30n 5.6u 30n)
Vrf      rf       vss  sin(0 0.3 {frf})
Xbank    vss      fake_bank
.ends fake_core

Vhold   hold     0        0.5
Rhold   hold     vstore   10
Xdut    rf  vstore  0  fake_core

.include ../../tb/startup_measure.sp

.end
