startup measurement case, a front end that charges the held node

* ----------------------------------------------------------------------------
* startup_measure_charging.sp    known charging current into vstore
* ----------------------------------------------------------------------------

.param frf=915e6 vhold=0.5
.csparam frf_c={frf}
.csparam vhold_c={vhold}

* ---------------------------------------------------------------- stand-in front end
* 30 nA into vstore plus 20 nA that decays with a 1 us time constant, so the
* late window reads 33.03 nA and the early one 1.96 nA more. rf swings 0.3 V,
* the MSB gate sits at 0.8 V and uvlo_ok at 0.05 V.
.subckt fake_bank vss
Vgate4   gate4    vss  0.8
.ends fake_bank

.subckt fake_core rf vstore vss
Icharge  vss      vstore  exp(20n 0 0 1u 10u 1u)
Isteady  vss      vstore  30n
Vrf      rf       vss  sin(0 0.3 {frf})
Vuvlo    uvlo_ok  vss  0.05
Xbank    vss      fake_bank
.ends fake_core

Vhold   hold     0        {vhold}
Rhold   hold     vstore   10
Xdut    rf  vstore  0  fake_core

.include ../../tb/startup_measure.sp

.end
