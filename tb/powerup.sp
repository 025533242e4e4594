zarect power-up bench, gated clock on a storage ramp from zero

* ----------------------------------------------------------------------------
* powerup.sp    clock gate and UVLO while vstore ramps from zero
* ----------------------------------------------------------------------------

.include cells/zarect_top.sp
.include tb/bench_bias.sp
.include build/logic/zarect_search_leak.sp

.include tb/coil.sp
.param lcoil={lnom}
.param rcoil={2*3.14159265*915e6*lcoil/30}
.param tstop=1.6u
.csparam tstop_c={tstop}

* ---------------------------------------------------------------- antenna and coil, RF off
Vant    ant      0        0
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}
Cpad    rf       0        60f

* ---------------------------------------------------------------- storage node
* A 1 us ramp from zero, the rate of the fastest start, then held.
Vstore  supply   0        pwl(0 0 1u {vdd})
Rstore  supply   vstore   10

* ---------------------------------------------------------------- bench clock, reference, bias
Vclk    clk_src  0        pulse(0 1.0 50n 2n 2n 48.15n 100.3n)
Rclk    clk_src  clk      1k
Vref    vref_src 0        0.5
Rref    vref_src vref     10k
Xbias   vstore   ibias    0   bench_bias

* ---------------------------------------------------------------- device
Xdut    rf  vstore  0  clk  vref  ibias  zarect_top

* ---------------------------------------------------------------- measurement
.include tb/powerup_measure.sp

.end
