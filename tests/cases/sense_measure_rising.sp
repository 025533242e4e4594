sense measurement case, 10.6 fF with en high and 8 fF with en low

* ----------------------------------------------------------------------------
* sense_measure_switched.sp    a load on rf that changes by half an LSB
* ----------------------------------------------------------------------------

.param frf=915e6 vrf=0.57 lsb=5.2e-15
.csparam frf_c={frf}
.csparam vrf_c={vrf}
.csparam lsb_c={lsb}

* The extra 2.6 fF is switched out with en, and vsense steps by 0.3 mV
* between the two windows that the drift compares.
.subckt fake_sense rf en vsense vstore vss
Cfixed  rf      vss     8f
Cextra  rf      extra   2.6f
Sextra  extra   vss     en  vss  enswitch
.model enswitch sw(vt=0.5 vh=0 ron=1 roff=1e15)
Vlevel  vsense  vss     pwl(0 0.25 5u 0.25 5.001u 0.2503)
.ends fake_sense

Vrf     rf_src   0        sin(0 {vrf} {frf})
Rrf     rf_src   rf       0.001
Vstore  vstore   0        1.0
Ven     en       0        pwl(0 1.0 12u 1.0 12.002u 0)
Xsense  rf  en  vsense  vstore  0   fake_sense

.include ../../tb/sense_measure.sp

.end
