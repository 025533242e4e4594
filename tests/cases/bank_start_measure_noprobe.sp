bank start measurement case, no probe on the rectifier

* ----------------------------------------------------------------------------
* bank_start_measure_noprobe.sp   the rectifier's probe missing
* ----------------------------------------------------------------------------

.param frf=915e6
.csparam frf_c={frf}
.csparam code_c=13
.csparam vbank_c=1.0
.csparam vlow_c=0.5

* ---------------------------------------------------------------- stand-in node
* Bank 100 fF at Q 50, rectifier 90 fF at Q 20, pad 60 fF lossless, so the
* node is 250 fF at Q 38.46 at code 12. Code line 0 adds 10 fF and code
* line 1 adds 20 fF to the bank, through switches of about 2 ohm, so codes 12, 13 and 14 give
* 100, 110 and 120 fF of bank.
Vrf     rf       0   dc 0 ac 1
Vbk     rf       rf_bank  0
Rrk     rf       rf_rect  1m
Vcode4  code4    0   0
Vcode3  code3    0   0
Vcode2  code2    0   0
Vcode1  code1    0   0
Vcode0  code0    0   0
Cbank   rf_bank  0   100f
Rbank   rf_bank  0   86.97k
Crect   rf_rect  0   90f
Rrect   rf_rect  0   38.65k
Cpad    rf       0   60f
Mline0  add0     code0  rf_bank  0  line  w=100u l=1u
Cadd0   add0     0   10f
Mline1  add1     code1  rf_bank  0  line  w=100u l=1u
Cadd1   add1     0   20f
.model line nmos level=1 vto=0.5 kp=1e-2

.include ../../tb/bank_start_measure.sp

.end
