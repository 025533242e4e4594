zarect logic release bench, routed logic and its supply switch through a release

* ----------------------------------------------------------------------------
* logic_release.sp    routed search logic powered up by its supply switch
* ----------------------------------------------------------------------------

* vstore rises from below the UVLO's falling threshold through the release,
* from a bench source through 10 ohm, at 0.2 V/us. The real UVLO releases
* the supply switch, which connects the logic's rail, holds the logic's
* reset until the rail's power-good and holds every line into the blocks at
* its fixed level until then. The routed netlist runs on the switched rail,
* the compare's decision reads not better, and the run ends after the first
* strobe of the trim search, the seventh clock after the reset ends, with
* room for a release up to about 0.4 us later than the 1.70 us at tt. One
* run a corner (make logic-release), 6.8 CPU-minutes at tt and 10.2 at
* fast_hot to 2.5 us; no row reads it.

.include cells/zarect_top.sp
.include tb/bench_bias.sp
.include build/logic/zarect_search_gates.sp

.param vstart=0.70 vend=0.95 tramp=1.25u tstop=2.9u
.csparam tstop_c={tstop}
* The logic's START_CODE (rtl/zarect_search.sv), which its reset holds.
.param start_code=12
.csparam start_code_c={start_code}

* ---------------------------------------------------------------- storage node
Vstore  supply   0        pwl(0 {vstart} 0.2u {vstart} {0.2u + tramp} {vend})
Rstore  supply   vstore   10

* ---------------------------------------------------------------- bench clock, reference, bias
Vclk    clk_src  0        pulse(0 1.0 50n 2n 2n 48.15n 100.3n)
Rclk    clk_src  clk      1k
Vref    vref_src 0        0.5
Rref    vref_src vref     10k
Xbias   vstore   ibias    0   bench_bias

* ---------------------------------------------------------------- compare's decision
Vbetter better_src 0      0
Rbetter better_src better 1k

* ---------------------------------------------------------------- UVLO, clock gate, supply switch
* As zarect_core wires them. The switch's vstore pin is read through a 0 V
* source, which carries the switch and the logic.
Xuvlo   vstore  vref  ibias  uvlo_ok  0                         zarect_uvlo
Xclock  clk  run_h  uvlo_ok  clk_g  vstore  0                   zarect_clock_gate
Vsw     vstore   vsw      0
Xsupply uvlo_ok  rst_n  vlogic
+       code3 code2 run code3_h code2_h run_h
+       code4 code1 code0 strobe_h track_h sense_en_h  vsw  0  zarect_logic_supply

* ---------------------------------------------------------------- logic
* The lines that the switch holds at 0 and the unheld trim lines are the
* blocks' inputs themselves, so the logic drives the _h names directly.
Xlogic  better clk_g rst_n run sense_en_h strobe_h track_h code4 code3 code2 code1 code0
+       trim4_h trim3_h trim2_h trim1_h trim0_h trim_n4_h trim_n3_h trim_n2_h trim_n1_h trim_n0_h
+       vlogic 0                                                 zarect_search_gates

* ---------------------------------------------------------------- next stages and wiring
* The blocks' inputs with their wiring, as in the logic clocked bench: the
* bank's code inverters, the sense detector's enable inverter, the compare
* block's track and strobe inverters and its trim gate units, and the top
* level's wire estimates of zarect_core.
Ccode4   code4      0  5f
Ccode3   code3      0  2f
Ccode2   code2      0  2f
Ccode1   code1      0  5f
Ccode0   code0      0  5f
Csense   sense_en_h 0  3f
Cheld3   code3_h   0  3f
Cheld2   code2_h   0  3f
Ctrack   track_h    0  3f
Cstrobe  strobe_h   0  3f
Ctrim4   trim4_h    0  6f
Ctrim3   trim3_h    0  4f
Ctrim2   trim2_h    0  3f
Ctrim1   trim1_h    0  2.5f
Ctrim0   trim0_h    0  2.5f
Ctrimn4  trim_n4_h  0  6f
Ctrimn3  trim_n3_h  0  4f
Ctrimn2  trim_n2_h  0  3f
Ctrimn1  trim_n1_h  0  2.5f
Ctrimn0  trim_n0_h  0  2.5f
Cwclkg   clk_g      0  2f
Cwuvlo   uvlo_ok    0  2f
Cwbetter better     0  3f
Cwrst    rst_n      0  2f
Cwlrun    run       0  1f

* ---------------------------------------------------------------- measurement
.include tb/logic_release_measure.sp

.end
