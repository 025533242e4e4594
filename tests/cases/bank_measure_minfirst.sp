bank measurement case, the worst off arm first and the +10% coil nearer code 0

* ----------------------------------------------------------------------------
* bank_measure_minfirst.sp    known arms for the bank measurement
* ----------------------------------------------------------------------------

.param frf=915e6 lcoil=136n vdd=1.0
.csparam frf_c={frf}
.csparam lcoil_c={lcoil}
.csparam vdd_c={vdd}

* ---------------- stand-in bank
* Arm k is 2^k x 10 fF in series with 2^k x 2.5 fF and a resistor set for
* the Q listed below, so its off capacitance is 2^k x 2 fF. A code at 1 V
* shorts the drain through a conductance set for the on arm's Q listed,
* and the node carries 100 fF of its own.
.subckt fake_bank rf code4 code3 code2 code1 code0 vss
Cfix   rf  vss  100f
Ca0    rf  drain0  10f
Cd0    drain0  vss  2.5f
Rd0    drain0  vss  8.34911e+06  $ Q 150
B0     drain0  vss  i=v(drain0)*v(code0)*0.0051742  $ on, Q 90
Ca1    rf  drain1  20f
Cd1    drain1  vss  5f
Rd1    drain1  vss  8.34911e+06  $ Q 300
B1     drain1  vss  i=v(drain1)*v(code1)*0.0126481  $ on, Q 110
Ca2    rf  drain2  40f
Cd2    drain2  vss  10f
Rd2    drain2  vss  4.45286e+06  $ Q 320
B2     drain2  vss  i=v(drain2)*v(code2)*0.0275957  $ on, Q 120
Ca3    rf  drain3  80f
Cd3    drain3  vss  20f
Rd3    drain3  vss  2.36558e+06  $ Q 340
B3     drain3  vss  i=v(drain3)*v(code3)*0.0597908  $ on, Q 130
Ca4    rf  drain4  160f
Cd4    drain4  vss  40f
Rd4    drain4  vss  1.25237e+06  $ Q 360
B4     drain4  vss  i=v(drain4)*v(code4)*0.12878  $ on, Q 140
.ends fake_bank

Vrf     rf       0   dc 0 ac 1
Vcode4  code4    0   0
Vcode3  code3    0   0
Vcode2  code2    0   0
Vcode1  code1    0   0
Vcode0  code0    0   0
Xbank   rf  code4 code3 code2 code1 code0  0   fake_bank

.include ../../tb/bank_measure.sp

.end
