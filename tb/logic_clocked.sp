zarect logic clocked bench, gate netlist current through a climb

* ----------------------------------------------------------------------------
* logic_clocked.sp    routed search logic clocked from its release
* ----------------------------------------------------------------------------

.include cells/zarect_top.sp
.include build/logic/zarect_search_gates.sp

.param reltol=1e-4 tmax=1n
.csparam vctl_c={vctl}
.csparam reltol_c={reltol}
.csparam tmax_c={tmax}

* ---------------------------------------------------------------- supplies
* The netlist and the clock gate each have a source of their own at vctl.
* A supply through the bench's usual 10 ohm stopped every run on "timestep
* too small" at the first clock edges after the release, with Gear or the
* trapezoidal rule and with 1 nF on the node.
Vlogic   vlogic   0  {vctl}
Vstore   vstore   0  {vctl}

* ---------------------------------------------------------------- clock, release and decisions
* The clock starts 73 ns before the release, which comes while clk is low,
* half a period before clk_g's first rise. Each decision is set 50 ns after
* its strobe rises and read one clock later as the strobe falls: trim bits
* 1 0 1 1 0, then the climb from code 15 accepts 16 and 17 and rejects 18,
* so the logic freezes at 17 after three trials and 33 clocks, about the tt
* system run's climb.
Vclk     clk_src    0  pulse(0 1.0 752.1n 2n 2n 48.15n 100.3n)
Rclk     clk_src    clk  1k
Vuvlo    uvlo_src   0  pwl(0 0 0.825u 0 0.827u {vctl})
Ruvlo    uvlo_src   uvlo_ok  1k
Vbetter  better_src 0  pwl(0 0  1.556u 0  1.558u {vctl}  1.857u {vctl}  1.859u 0
+                          2.157u 0  2.159u {vctl}  2.759u {vctl}  2.761u 0
+                          3.160u 0  3.162u {vctl}  3.963u {vctl}  3.965u 0)
Rbetter  better_src better  1k

* ---------------------------------------------------------------- logic
Xgate    clk  run  uvlo_ok  clk_g  vstore  0                    zarect_clock_gate
Xlogic   better clk_g uvlo_ok run sense_en strobe track code4 code3 code2 code1 code0
+        trim4 trim3 trim2 trim1 trim0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+        vlogic 0                                               zarect_search_gates

* ---------------------------------------------------------------- next stages
* Input capacitance of the blocks that each output drives, with their wiring:
* the bank's code inverters, the sense detector's enable inverter, the
* compare block's track and strobe inverters and its trim gate units.
Ccode4   code4    0  3f
Ccode3   code3    0  3f
Ccode2   code2    0  3f
Ccode1   code1    0  3f
Ccode0   code0    0  3f
Csense   sense_en 0  3f
Ctrack   track    0  3f
Cstrobe  strobe   0  3f
Ctrim4   trim4    0  6f
Ctrim3   trim3    0  4f
Ctrim2   trim2    0  3f
Ctrim1   trim1    0  2.5f
Ctrim0   trim0    0  2.5f
Ctrimn4  trim_n4  0  6f
Ctrimn3  trim_n3  0  4f
Ctrimn2  trim_n2  0  3f
Ctrimn1  trim_n1  0  2.5f
Ctrimn0  trim_n0  0  2.5f

* ---------------------------------------------------------------- measurement
.include tb/logic_clocked_measure.sp

.end
