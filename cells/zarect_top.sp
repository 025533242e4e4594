* ----------------------------------------------------------------------------
* zarect_top.sp    zarect front end, five blocks, clock gate, logic supply
*                  and search
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- clock gate
* NAND3 of clk, run and uvlo_ok. run changes on the falling edge of clk, while
* clk is low, so the gated clock never glitches and stays high once frozen.
* uvlo_ok holds clk_g high below the release, so no clock edge reaches the
* blocks or the logic, whose rail is off, while the storage node charges or
* after a brown-out. run is the supply switch's held copy, which is high
* while locked, as the logic's reset state is.
* Below about 0.35 V the pull-ups are subthreshold and clk_g lagged a fast
* vstore ramp, so the 1 V bench clock's kick made it cross half of vstore.
* uvlo_ok therefore sits next to the output, which keeps the clock's channel
* charge off clk_g while locked, and XCpre presets clk_g to vstore on a ramp.
.subckt zarect_clock_gate clk run uvlo_ok clk_g vstore vss
XMgn1   clk_g    uvlo_ok  gate_n1  vss     sg13_lv_nmos  w=1.5u l=0.13u ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ stack of three, 1.5x for the fall edge
XMgn2   gate_n1  run      gate_n2  vss     sg13_lv_nmos  w=1.5u l=0.13u ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMgn3   gate_n2  clk      vss      vss     sg13_lv_nmos  w=1.5u l=0.13u ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMgp1   clk_g    clk      vstore   vstore  sg13_lv_pmos  w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgp2   clk_g    run      vstore   vstore  sg13_lv_pmos  w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgp3   clk_g    uvlo_ok  vstore   vstore  sg13_lv_pmos  w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCpre   vstore   clk_g    cap_cmim  w=2.6u  l=2.6u  $ 10 fF, five times the node
.ends zarect_clock_gate

* zarect_core is the analog front end alone, with the logic's signals as
* ports, so that the start-up and code map benches can drive them at
* vstore's own level. It holds the logic's supply switch as well, so that
* those benches see the lines that the blocks see: held while locked, the
* logic's own once released. run, code3 and code2 pass the switch's holds
* (the _h copies), and the switch pulls the other lines into the blocks'
* inverters down while locked. vlogic is the logic's switched rail and
* rst_n its reset.
.subckt zarect_core rf vstore vss clk vref ibias code4 code3 code2 code1 code0
+                   trim4 trim3 trim2 trim1 trim0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+                   sense_en track strobe run uvlo_ok clk_g better vsense vlogic rst_n

* ---------------------------------------------------------------- power path
Xrect     rf  vstore  vss                                       zarect_rectifier
Xbank     rf  code4 code3_h code2_h code1 code0  vstore  vss    zarect_bank
Xsense    rf  sense_en  vsense  vstore  vss                     zarect_sense

* ---------------------------------------------------------------- control
Xuvlo     vstore  vref  ibias  uvlo_ok  vss                     zarect_uvlo
Xcompare  vsense  track  strobe  better  trim4 trim3 trim2 trim1 trim0
+         trim_n4 trim_n3 trim_n2 trim_n1 trim_n0  uvlo_ok  vstore  vss  zarect_compare

* ---------------------------------------------------------------- logic supply
Xsupply   uvlo_ok  rst_n  vlogic
+         code3 code2 run code3_h code2_h run_h
+         code4 code1 code0 strobe track sense_en  vstore  vss  zarect_logic_supply

* ---------------------------------------------------------------- clock gate
Xclock    clk  run_h  uvlo_ok  clk_g  vstore  vss               zarect_clock_gate

* ---------------------------------------------------------------- wire loads
* Top-level wiring between the blocks, estimated from the floorplan until the
* top level is drawn.
Cwire_rf      rf      vss  10f
Cwire_clkg    clk_g   vss  2f
Cwire_uvlo    uvlo_ok vss  2f
Cwire_better  better  vss  3f
Cwire_vsense  vsense  vss  3f
Cwire_trim4   trim4     vss  2f
Cwire_trim3   trim3     vss  2f
Cwire_trim2   trim2     vss  2f
Cwire_trim1   trim1     vss  2f
Cwire_trim0   trim0     vss  2f
Cwire_trimn4  trim_n4   vss  2f
Cwire_trimn3  trim_n3   vss  2f
Cwire_trimn2  trim_n2   vss  2f
Cwire_trimn1  trim_n1   vss  2f
Cwire_trimn0  trim_n0   vss  2f
Cwire_code4   code4     vss  2f
Cwire_code1   code1     vss  2f
Cwire_code0   code0     vss  2f
* The holds of code3, code2 and run sit beside the logic, so each line from
* the logic to its hold is short.
Cwire_lcode3  code3     vss  1f
Cwire_lcode2  code2     vss  1f
Cwire_lrun    run       vss  1f
Cwire_code3   code3_h   vss  2f
Cwire_code2   code2_h   vss  2f
Cwire_rst     rst_n     vss  2f

.ends zarect_core

.subckt zarect_top rf vstore vss clk vref ibias
Xcore     rf vstore vss clk vref ibias code4 code3 code2 code1 code0
+         trim4 trim3 trim2 trim1 trim0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+         sense_en track strobe run uvlo_ok clk_g better vsense vlogic rst_n    zarect_core

* ---------------------------------------------------------------- logic leakage
* d_cosim draws no current, so the routed logic's frozen leakage stands beside
* it as its generated equivalent (build/logic/zarect_search_leak.sp), on the
* logic's switched rail, where it draws nothing while locked.
Xleak     vlogic  vss  zarect_search_leak_frozen

* ---------------------------------------------------------------- search logic
* Bridges have no unknown band (in_low equal to in_high), because Icarus would
* see a posedge on 0 to x and another on x to 1 at every clock edge. The
* reset is the supply switch's rst_n, uvlo_ok and the rail's power-good. The
* dac_bridge drives the logic's lines, which the switch holds until rst_n.
Aadc      [better rst_n clk_g]  [better_d rst_d clkg_d]          search_adc
Acosim    [better_d rst_d clkg_d]
+         [trim4_d trim3_d trim2_d trim1_d trim0_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+          run_d strobe_d track_d sense_en_d code4_d code3_d code2_d code1_d code0_d]  search_logic
Adac      [trim4_d trim3_d trim2_d trim1_d trim0_d trim_n4_d trim_n3_d trim_n2_d trim_n1_d trim_n0_d
+          run_d strobe_d track_d sense_en_d code4_d code3_d code2_d code1_d code0_d]
+         [trim4 trim3 trim2 trim1 trim0 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0
+          run strobe track sense_en code4 code3 code2 code1 code0]  search_dac
.model search_adc    adc_bridge  (in_low=0.4 in_high=0.4)
.model search_dac    dac_bridge  (out_low=0 out_high=1.0 out_undef=0.5 t_rise=1n t_fall=1n)
.model search_logic  d_cosim     (simulation="ivlng" sim_args=["$ROOT/build/rtl/zarect_search.vvp"])

.ends zarect_top
