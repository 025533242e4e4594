zarect bank bench, tuned node bracketed by codes 0 and 31

* ----------------------------------------------------------------------------
* bank.sp    node capacitance, range and off-arm Q at 915 MHz
* ----------------------------------------------------------------------------

.param frf=915e6
.include tb/coil.sp
.param lcoil={lnom}
.csparam frf_c={frf}
.csparam lcoil_c={lcoil}
.csparam vdd_c={vdd}

* ---------------------------------------------------------------- RF node
* Everything on rf but the coil: bank, rectifier, the disabled sense detector,
* the top level's wire estimate and the stated pad, bond and board terminal,
* with vstore held by the load.
Vrf     rf       0   dc 0 ac 1
Vload   vstore   0   {vdd}
Ven     en       0   0
Vcode4  code4    0   0
Vcode3  code3    0   0
Vcode2  code2    0   0
Vcode1  code1    0   0
Vcode0  code0    0   0
Xbank   rf  code4 code3 code2 code1 code0  vstore  0   zarect_bank
Xrect   rf  vstore  0                                  zarect_rectifier
Xsense  rf  en  vsense  vstore  0                      zarect_sense
Cpad    rf  0   60f
Cwire   rf  0   10f

* ---------------------------------------------------------------- measurement
.include tb/bank_measure.sp

.end
