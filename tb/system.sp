zarect system bench, release, search and delivered current

* ----------------------------------------------------------------------------
* system.sp    whole front end with the search logic through d_cosim
* ----------------------------------------------------------------------------

.include cells/zarect_top.sp
.include tb/bench_bias.sp
.include build/logic/zarect_search_leak.sp

* KLU factors the matrix in half the time of the default solver and gives
* the same steps; the bench runs no .noise, which KLU breaks.
.options klu

.param coil=1.0 pav_dbm=-18
.param frf=915e6
.param vpeak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.include tb/coil.sp
.param lcoil={lnom*coil}
.param rcoil={2*3.14159265*frf*lcoil/30}
.param tstop=13u tmax=40p window={2*100.3n}
.csparam tstop_c={tstop}
.csparam tmax_c={tmax}
.csparam window_c={window}
.csparam frf_c={frf}
.csparam vdd_c={vdd}
.csparam pav_dbm_c={pav_dbm}

* ---------------------------------------------------------------- antenna, coil and pad
* Cpad is the stated 60 fF of bond pad, bond and board terminal on rf.
Vant    ant      0        sin(0 {vpeak} {frf})
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}
Cpad    rf       0        60f

* ---------------------------------------------------------------- storage node
* The load ramps vstore from 0.75 V through the release at 1 V/us, the rate of
* a 1 us start from zero, then holds it at vdd. Power-up from zero is the
* uvlo bench's. 0.75 V lies below every sample's fall threshold, so the
* operating point starts locked out, and it saves most of a microsecond of RF.
Vload   load     0        pwl(0 0.75 0.25u {vdd})
Rload   load     vstore   10

* ---------------------------------------------------------------- bench clock, reference, bias
* The 100.3 ns period is not locked to the 1.093 ns carrier, so the hold and
* strobe edges fall at different RF phases.
Vclk    clk_src  0        pulse(0 1.0 50n 2n 2n 48.15n 100.3n)
Rclk    clk_src  clk      1k
Vref    vref_src 0        0.5
Rref    vref_src vref     10k
Xbias   vstore   ibias    0   bench_bias

* ---------------------------------------------------------------- device
Xdut    rf  vstore  0  clk  vref  ibias  zarect_top
.ic v(xdut.xcore.xrect.v1)=0.25 v(xdut.xcore.xrect.v2)=0.5

* ---------------------------------------------------------------- measurement
.include tb/system_measure.sp

.end
