zarect compare bench, decisions at the error limit, tracking, decision time and trip point

* ----------------------------------------------------------------------------
* compare.sp    compare path at vctl: decisions, tracking, timing, trip, noise
* ----------------------------------------------------------------------------
* vlevel is the held level, at the bottom, middle or top of the sense row's
* 0.2 V to 0.6 V range. elimit is the compare error limit, 1.26 mV, the
* smallest vsense step of the code map towards a better code from a code
* under its floor (slow_cold, coil 0.9, code 20). s1 is the first trial's
* step. b4 to b0 are the trim code, set by the trim search of the
* measurement, and trimpass adds the search's strobe at 900 ns. The trim
* search's passes, the trip search and the noise pass change the trim
* sources, Vlevel and Vtrack in place (alter), because each reset reloads
* the circuit (about 0.2 s of CPU).

.include cells/zarect_compare.sp

.param vlevel=0.4 elimit=1.26m s1=-1.26m
.param b4=1 b3=0 b2=0 b1=0 b0=0 trimpass=0
* retry=1 runs the trials at the trim of the climb's retry, two codes under
* the skewed one (make compare-retry); CI runs retry=0.
.param retry=0
.csparam vctl_c={vctl} vlevel_c={vlevel} retry_c={retry}
* In the netlist, so that every pass after a reset keeps them. The shunt
* holds floating nodes between strobes at 1.3 V. The operating point's
* plain Newton iteration always ends in NaN at vstore, so it starts with gmin
* stepping (noopiter), which moves the floating held side by 11 uV.
.option method=gear reltol=1e-4 abstol=1e-12 rshunt=1e12 noopiter

* ---------------------------------------------------------------- supply
* The storage node with its capacitor, at the corner's control level.
Vsupply  supply   0        {vctl}
Rsupply  supply   vstore   10
Cstore   vstore   0        1n

* ---------------------------------------------------------------- sense output
* The sense detector's output network as the compare sees it, from the
* kit's devices with the block's sizes: the 41 kohm bleed as the stage's
* output resistance, the 170 fF hold and the two filter sections. The
* level steps carry 2 ns edges. Driving the detector from a 915 MHz source
* costs about 5 CPU-minutes a run (sense_step bench), which the 40 runs of
* this bench cannot carry in CI; the detector's own rows at vctl are judged
* by the sense_step bench.
* The held side's age at each strobe is the logic's: 200 ns in a trial
* after an accepted code, and 600 ns in the trial after a rejected one.
*   0 to 1000 ns   vlevel, tracked from 200 to 1000 ns (start phase); a
*                  trim search pass tracks to 800 ns and strobes from 900 ns,
*                  as the logic's trim search does
*   trial 1        vlevel + s1 from 1000 ns (-1.26 mV), strobe 1200 to 1300 ns
*   trial 2        vlevel + elimit from 1400 ns, strobe 1600 to 1700 ns, then
*                  tracked for one clock, 1700 to 1800 ns, as an accepted code
*   trial 3        vlevel from 1800 ns (-elimit against the tracked level),
*                  strobe 2000 to 2100 ns
*   trial 4        vlevel + elimit from 2200 ns (a tie), strobe 2400 to 2500 ns
*   trial 5        vlevel + elimit + 3 mV from 2600 ns, strobe 2800 to 2900 ns,
*                  then tracked for one clock, 2900 to 3000 ns
*   trial 6        the tracked level again (a tie), strobe 3200 to 3300 ns
* Trial 1 leaves the output low whatever its power-up state, so that trials
* 2 and 3 time a rise and a fall.
Vlevel   level_src 0  ac 1 pwl(0 {vlevel}  1000n {vlevel}  1002n {vlevel+s1}
+                      1400n {vlevel+s1}  1402n {vlevel+elimit}
+                      1800n {vlevel+elimit}  1802n {vlevel}
+                      2200n {vlevel}  2202n {vlevel+elimit}
+                      2600n {vlevel+elimit}  2602n {vlevel+elimit+3m})
XRout    level_src hold    0  rppd     w=0.5u l=80u
XChold   hold      0          cap_cmim w=10.6u l=10.6u
XRfilt1  hold      mid     0  rppd     w=0.5u l=27u
XCmid    mid       0          cap_cmim w=9.6u l=9.6u
XRfilt2  mid       vsense  0  rppd     w=0.5u l=35u
XCfilt   vsense    0          cap_cmim w=8.1u l=8.1u
Cwire_vs vsense    0          3f

* ---------------------------------------------------------------- logic drive
* The search logic's track and strobe, through 1 kohm with 2 ns edges, and
* the UVLO's output. uvlo_ok is low for the first 150 ns, as at power-up,
* so the first strobe finds the latch at "not better". Left to the operating
* point, its state moved the trip point at fast_hot by a grid step.
Rtrack   track_src   track   1k
Rstrobe  strobe_src  strobe  1k
Ruvlo    uvlo_src    uvlo_ok 1k
Vuvlo    uvlo_src    0  pwl(0 0  150n 0  152n {vctl})
Vtrack   track_src   0  pwl(0 0  200n 0  202n {vctl}  800n {vctl}
+                         802n {(1-trimpass)*vctl}  1000n {(1-trimpass)*vctl}  1002n 0
+                         1700n 0  1702n {vctl}  1800n {vctl}  1802n 0
+                         2900n 0  2902n {vctl}  3000n {vctl}  3002n 0)
Vstrobe  strobe_src  0  pwl(0 0  900n 0  902n {trimpass*vctl}  1000n {trimpass*vctl}  1002n 0
+                         1200n 0  1202n {vctl}  1300n {vctl}  1302n 0
+                         1600n 0  1602n {vctl}  1700n {vctl}  1702n 0
+                         2000n 0  2002n {vctl}  2100n {vctl}  2102n 0
+                         2400n 0  2402n {vctl}  2500n {vctl}  2502n 0
+                         2800n 0  2802n {vctl}  2900n {vctl}  2902n 0
+                         3200n 0  3202n {vctl}  3300n {vctl}  3302n 0)

* ---------------------------------------------------------------- trim code
Rtrim4   trim4_src  trim4  1k
Rtrim3   trim3_src  trim3  1k
Rtrim2   trim2_src  trim2  1k
Rtrim1   trim1_src  trim1  1k
Rtrim0   trim0_src  trim0  1k
Vtrim4   trim4_src  0  {b4*vctl}
Vtrim3   trim3_src  0  {b3*vctl}
Vtrim2   trim2_src  0  {b2*vctl}
Vtrim1   trim1_src  0  {b1*vctl}
Vtrim0   trim0_src  0  {b0*vctl}
Rtrim_n4 trim_n4_src  trim_n4  1k
Rtrim_n3 trim_n3_src  trim_n3  1k
Rtrim_n2 trim_n2_src  trim_n2  1k
Rtrim_n1 trim_n1_src  trim_n1  1k
Rtrim_n0 trim_n0_src  trim_n0  1k
Vtrim_n4 trim_n4_src  0  {(1-b4)*vctl}
Vtrim_n3 trim_n3_src  0  {(1-b3)*vctl}
Vtrim_n2 trim_n2_src  0  {(1-b2)*vctl}
Vtrim_n1 trim_n1_src  0  {(1-b1)*vctl}
Vtrim_n0 trim_n0_src  0  {(1-b0)*vctl}

* ---------------------------------------------------------------- block and load
* The output drives 5 fF of wire and an inverter sized like the kit's
* smallest, the input of the logic's synchroniser.
Xdut      vsense  track  strobe  better  trim4 trim3 trim2 trim1 trim0
+         trim_n4 trim_n3 trim_n2 trim_n1 trim_n0  uvlo_ok  vstore  0  zarect_compare
XMnext_n  better_next  better  0       0       sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  ad=0.252p  as=0.252p  pd=2.16u  ps=2.16u
XMnext_p  better_next  better  vstore  vstore  sg13_lv_pmos  w=1.12u  l=0.13u  ng=1  ad=0.381p  as=0.381p  pd=2.92u  ps=2.92u
Cwire     better  0  5f

* ---------------------------------------------------------------- noise bias
* The boosted track gates have no DC level, so the noise pass holds them at
* their tracking levels through these resistors. At 1e15 ohm in every other
* pass they carry about a femtoampere, a thousandth of the shunt's.
Vgate_hold  gate_hold  0  0
Rgate_hold  gate_hold  xdut.hold_gate  1e15
Vgate_live  gate_live  0  0
Rgate_live  gate_live  xdut.live_gate  1e15

* ---------------------------------------------------------------- measurement
.include tb/compare_measure.sp

.end
