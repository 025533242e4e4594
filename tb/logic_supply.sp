zarect logic supply bench, the switch's own draw while locked

* ----------------------------------------------------------------------------
* logic_supply.sp    logic supply switch and holds locked at 0.94 V
* ----------------------------------------------------------------------------

* The switch with uvlo_ok low at 0.94 V, the highest rising threshold that
* the UVLO row allows, where the front end's start margin is smallest. The
* logic's lines are the dead logic's outputs, each through its output
* resistance to vss, which puts the whole rail across the run hold. The
* logic's reset leakage equivalent sits on vlogic, so any header leakage that
* lifts the rail is drawn here. The draw is read from a transient, because
* a DC point can leave the holds' gates between levels.

.include build/logic/zarect_search_leak.sp

.param vlock=0.94 tstop=4u
.csparam vlock_c={vlock}
.csparam tstop_c={tstop}

* ---------------------------------------------------------------- storage node
Vstore  supply   0        {vlock}
Rstore  supply   vstore   10

* ---------------------------------------------------------------- UVLO output, locked
Vuvlo   uvlo_src 0        0
Ruvlo   uvlo_src uvlo_ok  1k

* ---------------------------------------------------------------- dead logic
* Every output of the unpowered logic at vss through 1 kohm, and its reset
* leakage equivalent on the switched rail. The lines that the switch holds
* at 0, and the unheld trim lines, are the blocks' inputs themselves, so
* they carry the _h names here.
Rtrim4  trim4_h  0  1k
Rtrim3  trim3_h  0  1k
Rtrim2  trim2_h  0  1k
Rtrim1  trim1_h  0  1k
Rtrim0  trim0_h  0  1k
Rtrimn4 trim_n4_h 0  1k
Rtrimn3 trim_n3_h 0  1k
Rtrimn2 trim_n2_h 0  1k
Rtrimn1 trim_n1_h 0  1k
Rtrimn0 trim_n0_h 0  1k
Rrun    run      0  1k
Rstrobe strobe_h 0  1k
Rtrack  track_h  0  1k
Rsense  sense_en_h 0 1k
Rcode4  code4_h  0  1k
Rcode3  code3    0  1k
Rcode2  code2    0  1k
Rcode1  code1_h  0  1k
Rcode0  code0_h  0  1k
Xleak   vlogic   0  zarect_search_leak_reset
Crst    rst_n    0  2f  $ the logic's rst_n input

* ---------------------------------------------------------------- switch
Xsupply uvlo_ok rst_n vlogic
+       code3 code2 run code3_h code2_h run_h
+       code4_h code1_h code0_h strobe_h track_h sense_en_h vstore 0   zarect_logic_supply

* ---------------------------------------------------------------- next stages
* The blocks' input inverters and trim units with their wiring, as in the
* logic clocked bench, and the clock gate's run input.
Ctrim4  trim4_h   0  6f
Ctrim3  trim3_h   0  4f
Ctrim2  trim2_h   0  3f
Ctrim1  trim1_h   0  2.5f
Ctrim0  trim0_h   0  2.5f
Ctrimn4 trim_n4_h 0  6f
Ctrimn3 trim_n3_h 0  4f
Ctrimn2 trim_n2_h 0  3f
Ctrimn1 trim_n1_h 0  2.5f
Ctrimn0 trim_n0_h 0  2.5f
Crun    run_h     0  3f
Cstrobe strobe_h  0  3f
Ctrack  track_h   0  3f
Csense  sense_en_h 0 3f
Cheld4   code4_h   0  3f
Cheld3   code3_h   0  3f
Cheld2   code2_h   0  3f
Cheld1   code1_h   0  3f
Cheld0   code0_h   0  3f

* ---------------------------------------------------------------- measurement
.include tb/logic_supply_measure.sp

.end
