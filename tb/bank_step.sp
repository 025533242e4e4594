zarect bank step bench, node capacitance and device voltages after the MSB arm turns off

* ----------------------------------------------------------------------------
* bank_step.sp    code 16 to 15 on the loaded RF node
* ----------------------------------------------------------------------------

.include tb/bench_bias.sp

.param coil=1.0 pav_dbm=-18
.param frf=915e6
.param vpeak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.include tb/coil.sp
.param lcoil={lnom*coil}
.param rcoil={2*3.14159265*frf*lcoil/30}
.param tstep=1u lsb=2.99f
.csparam frf_c={frf}
.csparam tstep_c={tstep}
.csparam lsb_c={lsb}
.csparam pav_dbm_c={pav_dbm}

* ---------------------------------------------------------------- antenna, coil and pad
Vant    ant      0        sin(0 {vpeak} {frf})
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}
Cpad    rf       0        60f

* ---------------------------------------------------------------- storage node
* The store is held at vctl rather than vdd, so that the device voltages are
* read up to the 1.3 V top of the storage range at fast_hot.
Vload   load     0        {vctl}
Rload   load     vstore   10

* ---------------------------------------------------------------- code step
* The MSB carry, 16 to 15, the largest step that the climb can take, through
* the logic's output resistance with 2 ns edges. The MSB arm turns off and
* the four lower arms turn on. The logic runs from the store, so its levels
* are vctl.
Vhigh   high     0        pwl(0 {vctl} {tstep} {vctl} {tstep+2n} 0)
Vlow    low      0        pwl(0 0 {tstep} 0 {tstep+2n} {vctl})
Rcode4  high     code4    1k
Rcode3  low      code3    1k
Rcode2  low      code2    1k
Rcode1  low      code1    1k
Rcode0  low      code0    1k

* ---------------------------------------------------------------- RF node
* The bank's current is read through Vbank. The sense detector is disabled,
* as it is once frozen.
Vbank   rf       rf_bank  0
Xbank   rf_bank  code4 code3 code2 code1 code0  vstore  0   zarect_bank
Xrect   rf       vstore   0                                       zarect_rectifier
Xsense  rf       0        vsense  vstore  0                       zarect_sense
Cwire   rf       0        10f
.ic v(xrect.v1)={vctl/3} v(xrect.v2)={2*vctl/3}

* ---------------------------------------------------------------- measurement
.include tb/bank_step_measure.sp

.end
