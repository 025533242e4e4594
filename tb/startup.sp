zarect start-up bench, net storage current with the logic unpowered

* ----------------------------------------------------------------------------
* startup.sp    net current into a held vstore, logic unpowered, -18 dBm
* ----------------------------------------------------------------------------

* One level of the quasi-static start: vstore held at vhold through the
* bench's 10 ohm, the logic unpowered behind its supply switch, which holds the
* start code at vstore's own level, and the net current into vstore (the
* rectifier's less every block's draw, the switch's locked draw included)
* read in three windows 0.45 us apart. Each level is its own run, so that
* the levels run side by side.

.include cells/zarect_top.sp
.include tb/bench_bias.sp
.include build/logic/zarect_search_leak.sp

.param coil=1.0 pav_dbm=-18 vhold=0.5 tstop=2.0u
.param frf=915e6
.param vpeak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.include tb/coil.sp
.param lcoil={lnom*coil}
.param rcoil={2*3.14159265*frf*lcoil/30}
.csparam frf_c={frf}
.csparam tstop_c={tstop}
.csparam vhold_c={vhold}
.csparam pav_dbm_c={pav_dbm}

* ---------------------------------------------------------------- antenna, coil and pad
Vant    ant      0        sin(0 {vpeak} {frf})
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}
Cpad    rf       0        60f

* ---------------------------------------------------------------- storage node
* The level is reached by a 0.2 us ramp from at most 0.5 V, so that the
* UVLO is locked at every level, as it is on a rising vstore.
Vhold   hold     0        pwl(0 {min(vhold, 0.5)} 0.2u {vhold})
Rhold   hold     vstore   10

* ---------------------------------------------------------------- logic unpowered
* Below the release the supply switch holds the logic's rail at vss, so
* every output of the logic sits at vss through its output resistance, and
* the switch holds the lines into the blocks at their locked levels, the
* code lines at the start code 12. The logic's reset leakage equivalent
* sits on the switched rail, where the switch's leakage is all that reaches
* it.
Rcode4  code4    0        1k
Rcode3  code3    0        1k
Rcode2  code2    0        1k
Rcode1  code1    0        1k
Rcode0  code0    0        1k
Rtrim4  trim4    0        1k
Rtrim3  trim3    0        1k
Rtrim2  trim2    0        1k
Rtrim1  trim1    0        1k
Rtrim0  trim0    0        1k
Rtrimn4 trim_n4  0        1k
Rtrimn3 trim_n3  0        1k
Rtrimn2 trim_n2  0        1k
Rtrimn1 trim_n1  0        1k
Rtrimn0 trim_n0  0        1k
Rrun    run      0        1k
Rsense  sense_en 0        1k
Rtrack  track    0        1k
Rstrobe strobe   0        1k
Xleak   vlogic   0        zarect_search_leak_reset

* ---------------------------------------------------------------- bench clock and reference
Vclk    clk_src  0        pulse(0 1.0 50n 2n 2n 48.15n 100.3n)
Rclk    clk_src  clk      1k
* The reference stands 10% high, so that the rising threshold lies above
* 0.94 V, the highest that the UVLO row allows, and every level is read
* below the release, as on a part at the top of the window.
Vref    vref_src 0        0.55
Rref    vref_src vref     10k

* ---------------------------------------------------------------- bias
* The bench's mirror with its reference limited by its own headroom.
Xbias   vstore   ibias    0   bench_bias_limited

* ---------------------------------------------------------------- front end
Xdut    rf vstore 0 clk vref ibias code4 code3 code2 code1 code0
+       trim4 trim3 trim2 trim1 trim0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+       sense_en track strobe run uvlo_ok clk_g better vsense vlogic rst_n    zarect_core
.ic v(xdut.xrect.v1)={vhold/3} v(xdut.xrect.v2)={2*vhold/3}

* ---------------------------------------------------------------- measurement
.include tb/startup_measure.sp

.end
