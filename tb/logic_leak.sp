zarect logic leakage bench, gate netlist beside its leakage equivalents

* ----------------------------------------------------------------------------
* logic_leak.sp    routed search logic in reset and frozen, operating points
* ----------------------------------------------------------------------------

.include cells/zarect_top.sp
.include build/logic/zarect_search_gates.sp
.include build/logic/zarect_search_leak.sp
.include build/logic/zarect_search_frozen.sp

.param vnodeset={vctl}
.csparam vctl_c={vctl}
.csparam frozen_code_c={frozen_code}
.csparam frozen_trim_c={frozen_trim}

* ---------------------------------------------------------------- supplies
* The netlist, the clock gate and each equivalent have a source of their own
* at vctl, so that each current is read alone.
Vlogic   vlogic   0  {vctl}
Vstore   vstore   0  {vctl}
Veqreset veqreset 0  {vctl}
Veqfrozen veqfrozen 0 {vctl}

* ---------------------------------------------------------------- bench clock, release and decisions
* The clock is low at the operating point. uvlo_ok holds the netlist in
* reset at the first operating point, and the measurement raises it for the
* second, whose node sets start the netlist in the frozen state that the
* equivalent was summed from.
Vclk     clk_src    0  0
Rclk     clk_src    clk  1k
Vuvlo    uvlo_src   0  0
Ruvlo    uvlo_src   uvlo_ok  1k
Vbetter  better_src 0  0
Rbetter  better_src better  1k

* ---------------------------------------------------------------- logic
Xgate    clk  run  uvlo_ok  clk_g  vstore  0                    zarect_clock_gate
Xlogic   better clk_g uvlo_ok run sense_en strobe track code4 code3 code2 code1 code0
+        trim4 trim3 trim2 trim1 trim0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+        vlogic 0                                               zarect_search_gates

* ---------------------------------------------------------------- leakage equivalents
Xeq_r    veqreset   0  zarect_search_leak_reset
Xeq      veqfrozen  0  zarect_search_leak_frozen

* ---------------------------------------------------------------- measurement
.include tb/logic_leak_measure.sp

.end
