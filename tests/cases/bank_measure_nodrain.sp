bank measurement case, no drain nodes to read

* ----------------------------------------------------------------------------
* bank_measure_nodrain.sp    a bank with no drain nodes
* ----------------------------------------------------------------------------

.param frf=915e6 lcoil=136n vdd=1.0
.csparam frf_c={frf}
.csparam lcoil_c={lcoil}
.csparam vdd_c={vdd}

* ---------------- stand-in bank
* The arms have no drain nodes, so the off arms' Q cannot be read.
.subckt fake_bank rf code4 code3 code2 code1 code0 vss
Cfix   rf  vss  100f
Ca0    rf  arm0  10f
Cd0    arm0  vss  2.5f
Rd0    arm0  vss  2.00379e+07  $ Q 360
B0     arm0  vss  i=v(arm0)*v(code0)*1e3
Ca1    rf  arm1  20f
Cd1    arm1  vss  5f
Rd1    arm1  vss  9.46233e+06  $ Q 340
B1     arm1  vss  i=v(arm1)*v(code1)*1e3
Ca2    rf  arm2  40f
Cd2    arm2  vss  10f
Rd2    arm2  vss  4.45286e+06  $ Q 320
B2     arm2  vss  i=v(arm2)*v(code2)*1e3
Ca3    rf  arm3  80f
Cd3    arm3  vss  20f
Rd3    arm3  vss  2.08728e+06  $ Q 300
B3     arm3  vss  i=v(arm3)*v(code3)*1e3
Ca4    rf  arm4  160f
Cd4    arm4  vss  40f
Rd4    arm4  vss  521819  $ Q 150
B4     arm4  vss  i=v(arm4)*v(code4)*1e3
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
