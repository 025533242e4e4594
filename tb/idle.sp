zarect idle bench, storage draw once frozen with the RF off

* ----------------------------------------------------------------------------
* idle.sp    storage current of the frozen front end, no RF
* ----------------------------------------------------------------------------

.include cells/zarect_top.sp
.include tb/bench_bias.sp
.include build/logic/zarect_search_gates.sp
.include build/logic/zarect_search_frozen_ic.sp

.include tb/coil.sp
.param lcoil={lnom}
.param rcoil={2*3.14159265*915e6*lcoil/30}
.param vnodeset={vdd}
.param tstop=10u
.csparam tstop_c={tstop}
.csparam vdd_c={vdd}
.csparam frozen_code_c={frozen_code}
.csparam frozen_trim_c={frozen_trim}

* ---------------------------------------------------------------- antenna and coil, RF off
Vant    ant      0        0
Rant    ant      coil_in  50
Lcoil   coil_in  coil_mid {lcoil}
Rcoil   coil_mid rf       {rcoil}
Cpad    rf       0        60f

* ---------------------------------------------------------------- storage node
Vstore  supply   0        {vdd}
Rstore  supply   vstore   10

* ---------------------------------------------------------------- bench clock, reference, bias
* The clock is held low. Once frozen, run low holds clk_g high whatever clk
* does, so the logic and the blocks see no clock edge, and a static run takes
* steps of 500 ns.
Vclk    clk_src  0        0
Rclk    clk_src  clk      1k
Vref    vref_src 0        0.5
Rref    vref_src vref     10k
Xbias   vstore   ibias    0   bench_bias

* ---------------------------------------------------------------- front end and logic
* The routed netlist in place of d_cosim, on the supply switch's rail vlogic
* through a 0 V source that reads its share, with the switch's rst_n as its
* reset. Its initial conditions start it in the state that a climb with no
* RF, where every trial reads not better, freezes at.
Xdut    rf vstore 0 clk vref ibias code4 code3 code2 code1 code0
+       trim4 trim3 trim2 trim1 trim0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+       sense_en track strobe run uvlo_ok clk_g better vsense vlogic rst_n    zarect_core
Vlogic  vlogic   lrail    0
Xlogic  better clk_g rst_n run sense_en strobe track code4 code3 code2 code1 code0
+       trim4 trim3 trim2 trim1 trim0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+       lrail 0                                                  zarect_search_gates

* The compare block's SR latch holds the last decision, "not better". Left to
* the operating point it settles balanced, both sides near half of vstore,
* and draws 12.7 uA through its gates.
.ic v(xdut.xcompare.better_n)={vnodeset} v(xdut.xcompare.better_q)=0

* ---------------------------------------------------------------- measurement
.include tb/idle_measure.sp

.end
