zarect bank start bench, the reset code's capacitance and Q at low vstore

* ----------------------------------------------------------------------------
* bank_start.sp    C and Q of the node at a code and its neighbours, low vstore
* ----------------------------------------------------------------------------

* The node as the bank bench has it (bank, rectifier, disabled sense
* detector, wiring, pad), with vstore held at vlow and the code lines at
* the level of the bank's own supply. vgate is that supply. At 0 it is
* vstore, as in the core. Above 0 the bank alone runs from it, as it would
* from a rail near 1 V, while the rectifier and the replica stay at vlow,
* which names the part of the loss that the drivers' supply removes. The bank's current is read through
* Vbk, the rectifier's through Vrk.

.param vlow=0.5 vgate=0 code=15
.param frf=915e6
.param vbank={vgate > 0 ? vgate : vlow}
.csparam frf_c={frf}
.csparam code_c={code}
.csparam vbank_c={vbank}
.csparam vlow_c={vlow}

Vrf     rf       0   dc 0 ac 1
Vload   vstore   0   {vlow}
Vsup    vbank    0   {vbank}
Ven     en       0   0
Vcode4  code4    0   0
Vcode3  code3    0   0
Vcode2  code2    0   0
Vcode1  code1    0   0
Vcode0  code0    0   0
Vbk     rf       rf_bank  0
Vrk     rf       rf_rect  0
Xbank   rf_bank  code4 code3 code2 code1 code0  vbank  0   zarect_bank
Xrect   rf_rect  vstore  0                                 zarect_rectifier
Xsense  rf  en  vsense  vstore  0                          zarect_sense
Cpad    rf  0   60f
Cwire   rf  0   10f

.include tb/bank_start_measure.sp

.end
