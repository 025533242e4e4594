zarect start-up bench, net storage current with the logic in reset

* ----------------------------------------------------------------------------
* startup.sp    net current into a held vstore, reset code, -18 dBm
* ----------------------------------------------------------------------------

.include cells/zarect_top.sp
.include tb/bench_bias.sp
.include build/logic/zarect_search_leak.sp

.param coil=1.0 pav_dbm=-18
.param frf=915e6
.param vpeak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.param lcoil={113n*coil}
.param rcoil={2*3.14159265*frf*lcoil/30}
.csparam frf_c={frf}
.csparam pav_dbm_c={pav_dbm}

* ---------------------------------------------------------------- antenna, coil and pad
Vant    ant      0        sin(0 {vpeak} {frf})
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}
Cpad    rf       0        60f

* ---------------------------------------------------------------- storage node
* A staircase of the quasi-static start, 0.1 V to 0.9 V in 0.1 V steps with
* 2 ns edges. The net current into the held node at each step is what would
* charge the storage capacitor there. The first step is longer, because the
* whole front end settles from its operating point.
Vhold   hold     0        pwl(0 0.1  0.8u 0.1  0.802u 0.2  1.25u 0.2  1.252u 0.3
+                            1.7u 0.3  1.702u 0.4  2.15u 0.4  2.152u 0.5  2.6u 0.5
+                            2.602u 0.6  3.05u 0.6  3.052u 0.7  3.5u 0.7
+                            3.502u 0.8  3.95u 0.8  3.952u 0.9  4.4u 0.9)
Rhold   hold     vstore   10

* ---------------------------------------------------------------- logic in reset
* The reset state holds the start code 15, the trim search's first bit and
* run at vstore's own level, and every other output low, each through the
* logic's output resistance. The logic's own leakage in reset is its
* generated equivalent on vstore.
Rcode4  code4    0        1k
Rcode3  vstore   code3    1k
Rcode2  vstore   code2    1k
Rcode1  vstore   code1    1k
Rcode0  vstore   code0    1k
Rtrim4  vstore   trim4    1k
Rtrim3  trim3    0        1k
Rtrim2  trim2    0        1k
Rtrim1  trim1    0        1k
Rtrim0  trim0    0        1k
Rtrimn4 trim_n4  0        1k
Rtrimn3 vstore   trim_n3  1k
Rtrimn2 vstore   trim_n2  1k
Rtrimn1 vstore   trim_n1  1k
Rtrimn0 vstore   trim_n0  1k
Rrun    vstore   run      1k
Rsense  sense_en 0        1k
Rtrack  track    0        1k
Rstrobe strobe   0        1k
Xleak   vstore   0        zarect_search_leak_reset

* ---------------------------------------------------------------- bench clock, reference, bias
Vclk    clk_src  0        pulse(0 1.0 50n 2n 2n 48.15n 100.3n)
Rclk    clk_src  clk      1k
Vref    vref_src 0        0.5
Rref    vref_src vref     10k
Xbias   vstore   ibias    0   bench_bias

* ---------------------------------------------------------------- front end
Xdut    rf vstore 0 clk vref ibias code4 code3 code2 code1 code0
+       trim4 trim3 trim2 trim1 trim0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+       sense_en track strobe run uvlo_ok clk_g better vsense    zarect_core
.ic v(xdut.xrect.v1)=0.033 v(xdut.xrect.v2)=0.067

* ---------------------------------------------------------------- measurement
.include tb/startup_measure.sp

.end
