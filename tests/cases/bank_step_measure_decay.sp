bank step measurement case, a capacitance that decays by one LSB

* ----------------------------------------------------------------------------
* bank_step_measure_decay.sp    known capacitance decay after a step
* ----------------------------------------------------------------------------

.param frf=915e6 tstep=1u lsb=2.55f
.csparam frf_c={frf}
.csparam tstep_c={tstep}
.csparam lsb_c={lsb}

* ---------------------------------------------------------------- stand-in bank
* 200 fF plus one LSB that decays with a 100 ns time constant from the step,
* so the error is exp(-2) = 0.1353 LSB at 200 ns and nil at 1.2 us.
Vrf     src      0        sin(0 0.5 {frf})
Rrf     src      rf       1
Vbank   rf       rf_bank  0
Bbank   rf_bank  0        i=(200f + 2.55f*exp(-max(time - 1u, 0)/100n))*ddt(v(rf_bank))

.include ../../tb/bank_step_measure.sp

.end
