======================
zarect plan review
======================

1. Review
=========

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. They worked concrete
cases through it by reading and arithmetic, with no simulation, and reported
only faults that they could show. Every
finding was accepted and the plan was fixed. No requirement was eased.

2. Findings
===========

The table lists each finding with its failing case, the fix and the test or
run that covers it. The last column says whether that test exists now and
what it showed in the run named in section 2 of the README.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - Diodes of 10 um length have a transit time of about 42 ns, so at
       915 MHz the rectifier's input is picofarads and the match resonates
       near 200 to 300 MHz.
     - Diode length 0.3 um (omega tau under 1). N, Is, Rp, Cp and the coil
       were derived with the channel charge counted.
     - Bench ``rectifier`` gives Rp and Cp at the tuned amplitude at every
       corner, row ``rectifier_cp``. Exists.
   * - R2
     - high
     - A detector with a coupling capacitor has no DC path, so vsense decays
       within 0.5 us and every trial reads "not better".
     - The replica diode runs from rf, which the coil grounds, to vsense.
     - Bench ``sense`` holds en high for 12 us, rows ``sense_level`` and
       ``sense_drift``. Exists and passes. The system bench at coil 0.9 and
       1.1 prints the frozen code, and at slow_cold it froze at the start
       code (design notes, section 2), so this part is not met.
   * - R3
     - high
     - A long-channel replica puts about 40 fF of channel charge on rf that
       vanishes when the bleed opens, so the frozen code is 4.5 LSB short.
     - Replica diode of 4 um by 0.3 um, and a limit of 0.3 LSB on the change
       of its load on rf.
     - Bench ``sense``, row ``sense_load``. Exists.
   * - R4
     - high
     - With a 2.5 mV compare error the climb stops two codes short, main_tt
       falls to about 0.97 uA and model_code fails at slow_cold.
     - The compare path's total error is held to 1.5 mV at 3 sigma, and the
       model's search carries the same error.
     - Compare bench with mismatch samples, then model_code with the measured
       error. Bench ``compare``, row ``compare_error`` (30 samples at tt),
       1.27 mV at 3 sigma with the offset trim on the schematic block. Bench
       ``model``, row ``model_code``: the model's climb carries an offset of
       1.2 mV with the trim search and froze at the best code of its own
       sweep at every corner with the coil at nominal. The model's climb
       with the error forced to +2.5 mV and -2.5 mV after the trim loses
       1.3% to 6.4% of the best code's current at -18 dBm (model bench,
       printed as forced_loss_pct with no row, clean-clone CI run of
       commit 300858d).
   * - R5
     - high
     - An adc_bridge with an unknown band gives Icarus two posedges per clock
       edge, so trials shrink to two clocks.
     - in_low equal to in_high (0.4 V) on every adc_bridge, and the d_cosim
       wrapper holds the last known level of an unknown input.
     - The system bench prints the strobe period and the clock events seen by
       the logic against clk_g rises. The logic test drives a 0 to x to 1
       clock. Both exist.
   * - R6
     - high
     - At slow_cold Is falls to about a tenth and Rp rises, so the first-cut
       corner margin is a third of what the rectifier loses.
     - slow_cold is the budget corner, and the coil follows from the
       rectifier's Rp.
     - The model at slow_cold, then the delivered row at slow_cold. The
       delivered row runs; the model does not exist yet.
   * - R7
     - high
     - The 25 Mohm divider lags vstore by about 20 us, so the release comes
       late and the system run ends before the climb freezes.
     - Divider compensated by cap_cmim across each segment. cal_us runs from
       the uvlo_ok edge, and a run with no freeze fails.
     - Bench ``uvlo_ramp``, row ``uvlo_release_delay``, and the system bench
       print the release against the 0.90 V crossing. Exists.
   * - R8
     - medium
     - Switch off-capacitance, the detector and wiring fill the node, so the
       peaks fall near codes 0 to 12 and the +10% coil at wcs lands below
       code 0.
     - Code-0 capacitance budgeted item by item, LSB near 5 fF, start code at
       the tuned code at tt.
     - Bench ``bank``, rows ``bank_low_margin`` and ``bank_high_margin`` at
       every corner. Exists.
   * - R9
     - medium
     - At 8 minutes a system run the CPU total exceeds 30 minutes of CI.
     - A 1 us slice is timed first, the transient ends as soon as the longest
       climb allows, and mismatch on the whole circuit is 3 samples.
     - The CPU time of the system run and CI's wall-clock time are in the
       README. With the trim the 13 system runs take 40 to over 90
       CPU-minutes each, far over the 30-minute aim, and the slow_cold climb
       with the coil at 1.1 (13 trials) is the longest. The system bench
       integrates by the trapezoidal rule, factors with KLU, and runs 13 at
       a time, first.
   * - R10
     - medium
     - The UVLO split uses 39.6 of the 40 mV before delay, lag and leakage
       are added.
     - Offset at most 9 mV at 3 sigma at the tap, tap leakage at most
       0.15 nA, ramp of 0.25 mV/us, terms summed in quadrature.
     - uvlo_rise and uvlo_hyst with 30 samples at every corner. The run at
       0.05 mV/us is not built yet.
   * - R11
     - medium
     - An ideal bias source pushes 10 nA at vstore of 0.1 V, so uvlo_ok
       staying low at power-up proves nothing.
     - The bench's bias source is a pMOS mirror on vstore, whose current
       falls as vstore approaches the pin.
     - The uvlo bench prints the highest uvlo_ok below 0.86 V at every
       corner, row ``uvlo_powerup``. Exists.
   * - R12
     - medium
     - Under d_cosim the logic draws nothing, and an average from the freeze
       counts the freeze's own charge.
     - The idle bench averages from 2 to 4 us after the freeze, and is to run
       the gate netlist on the kit's cell SPICE.
     - The idle row with d_cosim exists. The gate-netlist run does not exist
       yet.

3. Revision 2
=============

The first cut was built and run on transistors, and the plan was revised
for what those runs showed and for five cases from a second reading of the
plan by an outside reviewer (R16 to R20). The revision was reviewed in the
same way. R13 to R15 come from the first cut's runs, R21 and R22 from its
netlists and waveforms, and R23 to R26 from the revision's review. No
requirement was eased. The table below lists each finding, its fix and the
row or run that covers it, with the figure from the run named in the README
where one exists.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R13
     - high
     - The hold starts the search at its power-up level and shares its
       charge with vsense during a one-clock start track, so the held start
       level is tens of millivolts off and the first trials read "not
       better".
     - track stays high for three clocks from the clock on which sense_en
       rises, and then in every third clock of the trim search, so the
       start level is held 1.8 us after sense_en, at the hand-off to the
       first trial.
     - System bench, row ``start_hold`` (held level minus vsense at the end
       of the start phase, within 0.3 mV), 0.045 mV at tt and 0.069 mV at
       fast_hot with the trim search (-0.002 to 0.015 mV before it).
   * - R14
     - medium
     - An arm that turns off leaves its drain at 0 V, and the drain
       self-biases through the switch's junction over microseconds, so the
       node's capacitance drifts during the search.
     - Each off drain is clamped near vstore by a diode-connected pMOS
       returned to the arm's complementary gate signal, which pulls it up
       within nanoseconds. The planned rhigh hold was dropped because its
       substrate capacitance took the unit arm's switching ratio (design
       notes, section 2).
     - Bench ``bank_step`` turns the MSB arm off (code 16 to 15), row
       ``bank_settle`` (capacitance 200 ns later within 0.1 LSB) at -18 and
       -10 dBm. 0.046 LSB at tt, 0.050 and 0.045 LSB at slow_cold.
   * - R15
     - high
     - The compare path's error was 7.6 mV at 3 sigma against 1.5 mV, and a
       tie read "better" in 11 of 30 samples.
     - The replica is one Dickson stage, which doubles the code step. The
       error limit follows from the code map. A five-bit gate-capacitor
       trim on the pair's drains is set by a binary search before the
       climb, and the tie skew is one trim code added after it.
     - The one-stage replica is built (rows ``sense_range_*``, vsense 214 to
       316 mV at the tuned amplitudes). The code map target is built, and
       a few of its codes were run once at slow_cold with signoff sim outside CI (design notes,
       section 3). Bench ``compare``, row ``compare_error``: 7.7 mV at
       3 sigma over 30 samples at tt before the trim, and 1.27 mV with it
       (trim codes 5 to 27). The code map was run whole, every corner and
       coil from the tuned code less 5 to plus 5, and sets the compare
       error limit to 1.26 mV (slow_cold, coil 0.9, code 20), which the
       compare bench now steps by and compare_error is held to (design
       notes, section 3, code map, whole).
   * - R16
     - high
     - Below release the NAND2 clocks the logic from the bench clock, and
       about 1.35 uA of switching current stalls the storage node below the
       release.
     - The clock gate is a NAND3 of clk, run and uvlo_ok, and the reset stays
       asynchronous.
     - Rows ``clock_locked`` (system bench) and ``idle_clock_locked`` count
       clk_g rises while uvlo_ok is low. The idle bench's 1 us ramp first
       gave 2 at tt, between 0.2 V and 0.33 V on vstore, and the gate was
       reordered and preset (design notes, section 2), after which it gave
       0 (signoff sim, tt). The net storage current below the release with
       the logic's own current needs the gate netlist, which is not built
       yet (``signoff/pending``).
   * - R17
     - high
     - The bleed droops vsense by millivolts in each RF cycle, and a bench
       clock locked to the carrier hides it.
     - A ripple filter ahead of the track-and-hold, the residual ripple
       counted in the compare error, and a 100.3 ns bench clock.
     - Bench ``sense_step``, rows ``sense_ripple_*`` (peak-to-peak ripple at
       vsense at most 0.3 mV at each corner's tuned amplitude), 0.09 to
       0.27 mV. The system and idle benches run with the 100.3 ns clock.
   * - R18
     - medium
     - d_cosim draws nothing, so the idle and delivered figures omit the
       logic's current.
     - The logic's current comes from its gate netlist on the kit's cell
       SPICE in the same bench run.
     - Not built yet. The idle and delivered rows say that the logic's
       current is missing, and the item stands in ``signoff/pending``.
   * - R19
     - high
     - The node budget left out the bond pad and coil terminal, so the tuned
       point falls below code 0 once they are added.
     - A stated 60 fF on rf in every bench with the coil. The coil is now
       113 nH and the unit 1.6 um (LSB 3.05 fF at tt), chosen with the pad
       and the extracted rectifier and bank.
     - Bank bench, rows ``bank_low_margin``, ``bank_high_margin`` (12 LSB)
       and ``bank_range`` (coil at 0.9 and 1.1), at every corner, 12.7 to
       18.3 LSB and 2.5 to 6.4 LSB (extracted bank and rectifier).
   * - R20
     - medium
     - No bench runs the sense and compare path at 0.78 V or 1.3 V, and the
       UVLO ramp ends at 1.1 V.
     - A compare bench with vstore at vctl at every corner, and the UVLO ramp
       to 1.3 V.
     - Bench ``compare`` at vctl at every corner, vsense at 0.2, 0.4 and
       0.6 V: rows ``compare_up``, ``compare_down``, ``compare_tie``,
       ``compare_tracked_tie``, ``compare_track`` and ``compare_time``. With
       the trim and the held side at the logic's ages every decision is
       right, within 8.4 ns (before them a +1.45 mV step at fast_hot and
       0.2 V read not better). UVLO bench row ``uvlo_top``
       (uvlo_ok over vstore at 1.3 V), 1.0 at the three corners.
   * - R21
     - medium
     - A single peak diode from rf needs a DC return through the antenna.
     - The replica is one Dickson stage with its own pump capacitor.
     - Bench ``sense_step``, rows ``sense_dc_return_*`` (vsense with the
       source returned through a capacitor, within 1 mV), -0.06 to
       -0.09 mV.
   * - R22
     - high
     - Once the diodes turn off, the bleed alone discharges the hold, the
       filter and the compare's sampling capacitor, so a falling level
       settles with 0.25 to 0.3 us.
     - The bleed's resistance times every capacitance it discharges is at
       most 60 ns, and the start phase tracks for three clocks before the
       trim search, which ends with one more clock of tracking.
     - Bench ``sense_step``, rows ``sense_tau_*`` (at most 60 ns, 44 to
       55 ns) and ``sense_settle_*`` (error 300 ns after a 50 mV fall, at most
       0.3 mV, under 2 uV), with the real compare block tracking on vsense.
   * - R23
     - high
     - Below about 0.5 V on vstore the bank's gates are not driven, the node
       sits near code 0 and the front end does not charge its storage node
       from zero.
     - The bank's unpowered state, or an auxiliary gate bias from rf, must
       let the front end reach the release.
     - ``make startup`` runs the startup bench (the smallest net current into
       vstore held at 0.1 V steps) at every corner and with the coil at 0.9
       and 1.1 at slow_cold. It is kept out of CI for its length. Not met at
       slow_cold: the attempts and figures are in section 3 of the design
       notes, and the item stands in ``signoff/pending``. The model's
       charging step (bench ``model``, fitted diode and bank, 100 pF of
       storage assumed) reaches the release after 133 us at tt and 38 us at
       fast_hot, and stalls at 0.42 V at slow_cold.
   * - R24
     - medium
     - The plan's power chain did not close on its own numbers.
     - The first cut's schematic figures replace it.
     - The code map (``make codemap``, run whole and recorded in section 3
       of the design notes, peaks from 0.926 uA at slow_cold with the coil
       at 0.9 to 3.024 uA at fast_hot with the coil at 1.1, no logic on
       vstore) and the drawn rectifier's ``rectifier_match`` row.
   * - R25
     - medium
     - A single-speed off-arm bias gives Q near 40 to 60, so the off arms take
       about a third of the RF power at slow_cold.
     - The off drains are clamped with no resistive bias (R14), and the gate
       drivers hold an off switch's gate at RF ground.
     - Bank bench, row ``bank_off_q`` (lowest off-arm Q at code 0, at least
       200 at slow_cold). 296 at slow_cold (extracted bank).
   * - R26
     - medium
     - At vstore 0.78 V the track switch's nMOS and pMOS are both weak near
       0.3 to 0.45 V, so one clock of tracking cannot reach the accepted
       level.
     - The switch, the pair and the vsense range are chosen together at
       0.78 V, and the range is stated.
     - Bench ``compare`` at slow_cold with vctl 0.78 V, vsense at 0.2, 0.4
       and 0.6 V, row ``compare_track``: 0.055, 1.53 and 0.37 mV after one
       clock against 0.3 mV, so the finding stands at 0.4 V and 0.6 V and
       is listed in ``signoff/pending``; the decisions there are right.

4. Revision 3
=============

The drawn and extracted core was reviewed again in the same way, and the
plan's revision 3 answers the findings below. The table lists each of
them with its fix, and says for each whether its test exists yet, with the
figure from the runs named. Those whose test does not exist yet stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R27
     - high
     - The front end does not start from zero at slow_cold: with vstore
       held, -18 dBm and coil 1.0 the net current into vstore is +561,
       +85 and -36 nA at 0.3, 0.4 and 0.5 V, and an ideal 100 fF in place
       of the bank gives +1.94 uA at 0.5 V, so the bank at low vstore
       takes the power or moves the tuning.
     - A start state of the bank that is low-loss and tuned from vstore =
       0.1 V, from a rail that rf pumps above vstore.
     - The bank-start AC record names the loss: with its drivers on
       vstore the start code is 73 fF at a Q of 2.7 at 0.5 V and 101 fF at
       a Q of 72 at 0.9 V, on a 1.0 V supply 100.6 fF at a Q of 95.5 at
       every vstore. The startup bench, each level its own run judged by
       three windows, gives -36.8, -32.1 and -18.2 nA at 0.5 V at slow_cold
       with the coil at 0.9, 1.0 and 1.1 on the landed core. A pumped rail
       did not charge (0.043 V after 5 us at slow_cold). A start block that
       ran the drivers from the rectifier's output near 1 V gave +311 to
       +2548 nA at every level and corner with the coil at 1.0 from its
       high level, but from zero its rail stayed at 0.27 to 0.43 V at
       slow_cold, and the detuned coils stalled near the release, so it was
       not kept (design notes, sections 2 and 3, start state at low
       vstore). On the 125 nH node with the start code 12 held and the
       logic unpowered, slow_cold gives -35.3 nA at 0.5 V with the coil at
       0.9 and -3.2 nA with the coil at 1.0, tt charges at every level run
       (``make startup`` at 0.3, 0.5 and 0.7 V), and two more rails were
       tried and not kept (R49). Not met, and the bench is not in CI:
       ``startup`` in ``signoff/pending``.
   * - R28
     - high
     - detuned misses at slow_cold with the coil at 0.9 (0.760 uA),
       because 222.5 fF of fixed capacitance on rf holds the coil at 113
       nH.
     - At least 25 fF less fixed capacitance at tt and a coil of at least
       125 nH, with the bank's margins and range kept.
     - detuned at every corner and coil. The fixed part fell by 19.7 fF at
       tt (222.5 to 202.8 fF at code 0), short of the 25 fF asked, and the
       bank's LSB fell from 3.05 to 2.76 fF, which pays for the rest of the
       12 LSB margin, so the coil is 125 nH with every margin and the range
       row kept (design notes, section 3, node capacitance and coil). The
       system bench gives 1.013 uA at slow_cold with the coil at 0.9, the
       lowest detuned figure, and 1.44 uA with the coil at 1.0 (signoff
       sim, extracted rectifier and bank; the README's run for the CI
       figures). Met.
   * - R29
     - high
     - The model reads the delivered current 21 to 85% high, because one
       Is serves all six diodes, while the body effect makes the last
       diode about 36 times weaker than the first.
     - Is, N and Rsh for each diode at its stage's bias, and the chain
       solved stage by stage with the pump capacitors' division. Each
       diode's exponential is fitted around its own conduction peak at
       the solved store levels, which mattered more than the bias alone
       (design notes, section 2, model read high against the front end).
     - model_error at -20 and -18 dBm at every corner, and a tcltest case
       for the stage-by-stage chain (fit_tests.tcl, against a quadrature of
       the stage equations). In the clean-clone CI run of commit
       b052b9a the model read +2.93% at tt and -18 dBm, +9.45% at -20 dBm,
       +2.97% at slow_cold and -18 dBm, and +5.18% and +11.99% at fast_hot,
       against +19.2% to +78.3% with one fitted diode. At slow_cold and
       -20 dBm the front end delivers -17 nA against the model's 98 nA,
       so that point has no figure and ``zarect:spec:model_error`` stays
       in ``signoff/pending``.
   * - R30
     - high
     - One clean-clone CI run took 5235 s on 8 cores and about 700
       CPU-minutes, so a 2-core machine would need about six hours against
       CI's 120 minutes.
     - A budget of 200 CPU-minutes for ``make test``, no system run over 15
       CPU-minutes and 35 minutes on 8 cores. Every solver setting is
       checked against a reference run at reltol 1e-4 and trtol 1 at tt and
       slow_cold.
     - The census of ``make test`` (tools/census.tcl, printed by every CI
       run) and the notes' reference runs. The clean-clone CI run of
       commit b052b9a on 8 cores took 1118 s and 135.9 CPU-minutes, with
       the longest run 9.9, against 5235 s and about 700 for commit
       ac565d1, every row judged as before and every system run but tt at
       -10 dBm (one code further, 17.32 against 17.29 uA) frozen at the
       same code. Reference runs at reltol 1e-4 and trtol 1 froze at the
       same codes, with the landed setting 0.6% high at tt and 1.3% high at
       slow_cold. The clean-clone run of the same commit on two cores
       passed in 4834 s, inside 120 minutes, with a census of 154.5
       CPU-minutes and a longest run of 11.7 while other simulations ran on
       the other cores. Met.
   * - R31
     - medium
     - The drawn bank's locked range row is met but stays open, because
       its bench carries the sense detector, which is not drawn.
     - The sense detector is drawn, so that every block on rf is
       extracted.
     - signoff run on the bank's and the sense detector's configurations,
       with DRC and LVS of the drawn detector. Met: both configurations
       pass, bank_range is met on a bench whose blocks on rf are all drawn,
       and the detector's own settling row is met at every corner. The
       drawn detector's plates put 6 fF more on rf than its estimated
       wiring, which took the node's margin above code 0 to 10.14 LSB at
       slow_cold, so the coil came down from 125 nH to 122 nH (design
       notes, section 2, plate capacitance of the drawn sense detector).
   * - R32
     - medium
     - At 0.78 V the track switch leaves the held level 1.53 mV off after
       one clock (0.3 mV allowed).
     - A track switch whose gate is boosted above vstore while it tracks.
     - compare_track at every corner and level, with the tie rows and the
       30-sample error. Met: one nMOS a side whose gate is lifted by about
       three quarters of vstore while it tracks reads -0.032 to +0.165 mV
       at the nine points (1.52 mV before at slow_cold and 0.4 V), every
       tie row holds, and the 30-sample error is 1.124 mV (signoff sim,
       schematic block; design notes, section 2, track switch at
       0.78 V).
   * - R33
     - medium
     - The logic's own current is missing from idle and delivered, and
       its gate netlist in every system run would multiply that bench's
       cost.
     - The idle bench runs the gate netlist, and the system and startup
       benches carry a generated leakage equivalent, held within 25% of
       the netlist at every corner.
     - The idle bench runs the routed netlist on the kit's cell SPICE,
       frozen, and the system and startup benches carry its generated
       equivalent of eight devices. logic_leak_reset and logic_leak_frozen
       hold the equivalent against the netlist at every corner: -2.2% to
       -0.25% (logic_leak, signoff sim runs of this revision, section 3 of
       the design notes). Met.
   * - R34
     - high
     - Between release and freeze the clocked logic draws an estimated 1
       to 2 uA, more than the rectifier gives at slow_cold, and every
       bench holds vstore by a source, so none shows vstore falling to
       the UVLO's fall threshold.
     - The logic's clocked current measured from its gate netlist at
       every corner, and the storage capacitance that holds vstore above
       the fall threshold stated.
     - make logic-clocked, recorded at every corner (section 3 of the
       design notes): 14.7 uA at tt, 10.9 uA at slow_cold and 22.3 uA at
       fast_hot from release to freeze at vctl, far above the estimate.
       The datasheet states the storage capacitance from these figures and
       the system bench's cal_iout_ua, and the model's charging step
       carries the current through the calibration. The calibration on
       the capacitor itself is not run: ``calibration_storage`` in
       ``signoff/pending``.
   * - R35
     - high
     - The budget does not close on its own figures: 13 system runs of
       about 71 us at 3.0 CPU-minutes a microsecond are 213 CPU-minutes
       alone.
     - Each bench is budgeted as its simulated time times its cost per
       microsecond, and the cost is cut where it is spent.
     - The census by bench in section 2 of the design notes. The drawn
       blocks' fingers are merged back into copies of one finger (60 to 30
       devices in the bank, 12 to 6 in the rectifier), the start code is
       the bank's tuned code at tt, the compare block lost four buffer
       stages and then its ten trim buffers and an output stage (78
       transistors against 108), since the logic drives both polarities of
       the trim, and the UVLO divider's 81 rhigh units are drawn as 17
       serpentines. The compare block alone was about half of a system
       run's CPU and the UVLO a quarter, measured by replacing each for the
       measurement only. The system bench runs 71.6 us at 1.31 CPU-minutes
       a microsecond under CI's sharing (94.0 of 135.9), against 2.2 for
       commit 5184284, which leaves 64 CPU-minutes for the startup bench at
       its lowest-margin levels and the logic's gate netlist. Met.
   * - R36
     - high
     - The 25 fF cut cannot all come from the bank's off capacitance,
       because less off capacitance at the same range costs on-arm Q.
     - The cut budgeted item by item from the extraction, the bank last,
       with its on-arm Q at least 80 at slow_cold.
     - Row ``bank_on_q`` on the bank bench. The cut came from the
       rectifier (90.9 to 72.4 fF) and the replica (12.3 to 10.9 fF); the
       bank at code 0 stayed at 49.4 fF, because the landed bank's on-arm
       Q was 74.2 at slow_cold, under 80 before any cut, and its smaller
       units and wider switches restore it to 83.7 at the same off
       capacitance (design notes, sections 2 and 3). Met.
   * - R37
     - medium
     - The startup bench stops at 0.90 V, while the rising threshold may
       lie at 0.94 V.
     - A startup level at 0.94 V.
     - The startup bench has a level at 0.94 V, read with the UVLO's
       reference 10% high so that the level is below the release. On the
       113 nH core the coil at 1.1 gave -257 nA there at slow_cold. On the
       125 nH node with the start code 12 it gives +13.3, +1538 and +128 nA
       at 0.94 V at slow_cold with the coil at 0.9, 1.0 and 1.1 (the first
       a fit whose last window reads -12.3 nA, and a 3 us run of a scratch copy
       in the same state +19.6 nA with its last window at +11.1 nA), +99.6 nA at tt
       and +270 nA at fast_hot with the coil at 0.9 (signoff sim). Not met over the whole staircase, and not in CI: ``startup``
       in ``signoff/pending``.
   * - R38
     - medium
     - An off drain swings to 1.94 V at fast_hot, 1.3 V and -10 dBm
       against 1.2 V devices, and no row checks device voltages.
     - The off-drain level chosen for both the trough and the peak, and
       any rail above vstore clamped.
     - Row ``device_voltage`` on the bank step bench, vstore at vctl,
       against the 1.65 V of the kit's process specification: 1.957 V at
       fast_hot and -10 dBm and 1.796 V at -18 dBm on the 125 nH node, met
       at tt (1.645 V) and slow_cold (signoff sim, extracted bank). Five
       clamp designs were run on the schematic bank (design notes, section
       3, off-drain level attempts); the best, nMOS followers on a level of
       three thick-oxide diodes, reads 1.504 V but its level at slow_cold
       is set by leakage and it is not drawn. Not met:
       ``zarect:spec:device_voltage`` in ``signoff/pending``.

   * - R39
     - high
     - Between release and freeze the front end draws more from vstore
       than it gives (-0.86 uA at tt, -0.39 to -1.53 uA elsewhere, before
       the logic), the compare block 1.445 uA of it, and on a patch the
       storage capacitor alone carries the calibration.
     - The compare's charge a decision budgeted, with at most 0.5 uA mean
       draw at tt, and a bench that runs the calibration on the stated
       capacitor.
     - Not built yet: ``compare_charge`` and ``calibration_storage`` in
       ``signoff/pending``.
   * - R40
     - high
     - model_error's transistor side is read 0.72 us after a cold start,
       while the stores still charge, so the pending -17 nA at slow_cold
       and -20 dBm is an unsettled bench.
     - Every front-end run behind model_error reaches its settled figure
       inside the CPU budget and says how close it is.
     - Exists and passes. The model bench's front end starts from the
       levels of a 7 us cold run of the same netlist (make
       front-end-levels) and gives a figure only where three windows
       0.45 us apart fit a settling curve with a correction within 1%.
       Every point now has one, with corrections of -0.019% to 0.000% in
       the signoff sim runs and model_error +2.02% to +11.32% (design
       notes, section 3, settled front end for the model); the -17 nA at
       slow_cold and -20 dBm became 89.8 nA. The runs also showed that the
       30 ps step read the reference up to about 11% high, so the bench
       runs at 15 ps (section 2, transistor reference against the step).
       The system bench's delivered figure, read 1.25 us after the freeze,
       is within 0.5% of its settled value at every corner with the coil
       at 1.0 (make system-settled, section 3, system bench settled).
   * - R41
     - high
     - A falling vstore lowers vsense at a fixed code, so each trial, and
       more so each reversal, is biased towards "not better".
     - The code map prints d(vsense)/d(vstore), which enters the error
       limit and the model's search, and the storage is sized by droop
       rate too, or the logic tracks again before a reversal.
     - Not built yet: ``codemap`` and ``calibration_storage`` in
       ``signoff/pending``.
   * - R42
     - high
     - Every calibration on a patch runs at 0.79 to 0.94 V, while the
       compare rows run at 0.78, 1.0 and 1.3 V by corner, so 70 C at 0.8 V
       is never judged.
     - The compare path judged at vstore 0.80 and 0.94 V at every corner,
       with the trim covering 4 sigma of the offset there.
     - Not built yet: ``compare_supply`` in ``signoff/pending``.
   * - R43
     - medium
     - The 0.5 uA target is 0.2 pC a decision, of which the boost takes
       0.12 pC, and the cheap cuts each break another limit.
     - The compare's charge budgeted item by item under its constraints,
       the rest given to the storage capacitance.
     - Not built yet: ``compare_charge`` in ``signoff/pending``.
   * - R44
     - medium
     - A limit on the drift between the halves of one window does not
       bound what is left to settle.
     - Three windows a time constant apart and an extrapolation to the
       settled figure, with known-answer cases.
     - Exists and passes. The idle bench's settled draw uses the
       extrapolation on three samples, with a known-answer case and a
       drift that fits no settling curve, which must give no figure. The
       model_error runs and the system bench's settled record use
       tools/settle.tcl, whose tcltest cases (tests/settle_tests.tcl, 20)
       hold a rising and a falling exponential with stated settled values,
       a flat record in both orders, a reversed and a turning record, a
       record of two windows and a garbled and a NaN window, which fail,
       and the windows themselves on a stand-in ramp with clock and
       carrier ripple.
   * - R45
     - medium
     - The new runs do not fit the CPU budget as planned.
     - Every new run enters the census before it lands.
     - The census of this revision's CI run in section 2 of the design
       notes, with the logic benches' runs, and since commit 1c8e4c4 with
       the model bench's settled front-end runs (six runs of 154 to 171 s
       at 15 ps from recorded levels, 16.5 CPU-minutes for the bench) and
       the system runs read 1.25 us after the freeze (91.5). The records
       behind them (make front-end-levels, about 17 CPU-minutes a run, and
       make system-settled) stay out of CI.
   * - R46
     - high
     - On two cores of a busy host the census read 60% above the quiet
       8-core run, six minutes inside CI's 120.
     - The quiet 8-core census at most 150 CPU-minutes, every added run
       paid for by a cut elsewhere.
     - The census printed by every CI run (section 2 of the design notes):
       110.1 CPU-minutes on 8 cores and 102.2 on two cores (3348 s) for
       commit 5fa9b37, and 134.7 on 8 cores with nothing else on the
       machine for commit 1c8e4c4 (1252 s), inside 150. Not met as stated:
       the idle bench's operating point pays 0.4 of the 2.9 CPU-minutes
       that the logic benches and the equivalent add, and no cut pays for
       the 26.6 CPU-minutes of the settled figures. On two cores commit
       1e3c963 (the same benches) passed in 4111 s with a census of 127.6.
       The clean-clone CI run of commit c073abe on 8 cores, with the logic's
       supply switch, the drawn detector's configuration and the boosted
       track switches, read 138.2 CPU-minutes (1286 s), inside 150, after
       the system bench's window moved to 0.8 us after the freeze and the
       model bench's windows to 0.3 us apart (design notes, section 2, CI
       time with the drawn detector).
   * - R47
     - high
     - The start state cannot be fixed by gate drive alone: the reset code
       barely matters at low vstore, while an ideal lossless 90 fF in
       place of the bank starts every coil.
     - The bank at the reset code specified as a lossless capacitor near
       90 fF from vstore 0.1 V, and its C and Q measured at low vstore
       first.
     - Measured first (bank-start record): the start code's loss at low
       vstore is the half-driven arms, and with the whole driver domain on
       1.0 V the bank at codes 12, 13 and 15 starts every coil at
       slow_cold, and at code 12 at fast_hot, with vstore at 0.5 V. At 0.9 V an ideal capacitor starts
       the coil at 0.9 only from about 105 fF and the coil at 1.1 only up
       to about 85 fF, so one start capacitance does not serve all three
       coils near the release (design notes, section 2). Not met:
       ``startup`` in ``signoff/pending``.

5. Revision 3.2
===============

The plan's revision 3.2 puts the coil first, chooses the stage count with
it and sets how a start state is judged. The reviewers again worked by
reading and arithmetic on figures from the landed runs. The table lists
the findings with their fixes and the state of each test.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R48
     - high
     - With three stages and the 113 nH coil the detuned coils cannot both
       start near the release at slow_cold, and the coil at 0.9 delivers
       0.77 uA after calibration.
     - The fixed capacitance cut and the coil raised to at least 125 nH
       first, the stage count and diode width then chosen at equal node
       budget.
     - detuned at every corner: 1.013 uA at slow_cold with the coil at 0.9
       on the 125 nH node, met (R28). ``make stage-budget`` keeps three
       stages of 10 um (design notes, section 3, stage count at equal node
       budget). The startup row is not run on the new node: ``startup`` in
       ``signoff/pending``.
   * - R49
     - high
     - The bank's half-driven arms are lossy while vstore passes 0.3 to
       0.7 V, and a start rail that rises through that state lowers the
       amplitude that pumps it; both rails tried were judged on runs of 3
       to 5 us.
     - Every arm fully off until its drive makes it low-loss, or driven
       from a rail that is already high, switching with hysteresis; each
       start state judged over a real start's time.
     - Two rails were judged over longer runs: a four-stage pump from rf
       reached 72 mV in 54 us at slow_cold, still rising by about
       0.5 mV/us, and a clocked pump from vstore did not hold its level at
       tt and collapsed under the bank's leakage at fast_hot (design notes,
       section 2). Neither is kept. A third rail, pumped from rf and
       switched by a trip detector with hysteresis (zarect_start_pump and
       zarect_start_switch, schematic), was judged by its DC balance and
       fails it at every corner (R57 to R59), so it is not placed in the
       core and no start circuit has a run to its high state. A drawn bank
       whose start arms take their gate drive from a port of their own
       passed its own sign-off, but with it the system bench's operating
       point failed at slow_cold with the coil at 0.9 and 1.1 in the
       clean-clone CI run of commit 3b8ba85, so it is not landed. Three
       multipliers clocked from vstore (zarect_start_mult, schematic) were
       then judged by their DC balance (R57). The fourth, with the start
       switch now latching its start state from the first trip to the
       release, trips at slow_cold 12.5 ms after the rail passes 0.75 V
       with vstore at 0.27 V and holds vstart on a 0.910 V rail, so the
       start arms switch on at once and stay on, but it does not reach
       fast_hot's trip where vstore waits, and at slow_cold at vstore
       0.94 V its limiter lets the rail reach 1.632 V, 18 mV under 1.65 V
       (design notes, section 3, start rail clocked from vstore). Not met: ``startup`` in
       ``signoff/pending``.
   * - R50
     - high
     - At fast_hot and 0.9 V the logic's reset leakage draws 1.39 uA, more
       than the coil at 0.9 gives near the release.
     - The logic's supply held off until the release, the start code held
       by the bank's own start circuit.
     - Built: the logic's rail is switched from vstore at the release and
       held at vss below it, and the switch's holds keep the start code on
       the bank (zarect_logic_supply, 2.44 nA locked at 0.94 V at
       fast_hot). The startup bench at fast_hot with the coil at 0.9 gives
       +270 nA at 0.94 V, idle reads 99.9 nA and powerup no locked clock
       edge (signoff sim; design notes, section 3, logic supply held off).
       Met at the release level. The rest of the startup row is not:
       ``startup`` in ``signoff/pending``.
   * - R51
     - low
     - A DC operating point of the reset state leaves the compare's SR
       latch metastable (534 nA at slow_cold, 22.4 uA at fast_hot).
     - Draws read from transients, and a defined latch state in reset.
     - The startup and idle benches read their draws from transients. An
       inverter of uvlo_ok drives a third input of the latch's NOR, so
       while locked the latch rests at "not better". The block alone,
       locked at 0.9 V, reads the latch split from its operating point and
       after 2 us alike (0.188 nA at slow_cold, 39.4 nA at fast_hot), and
       the compare bench reads the same decisions, trim and trip points as
       before (design notes, section 2, compare latch balanced in the
       reset state). Met.
   * - R52
     - high
     - With the logic's supply held off, a release synchroniser that powers
       up at 1 resets nothing, run stays low and the search never starts;
       after a brown-out the switched-off rail falls slower than vstore
       recharges.
     - The logic's reset held until a power-good of its own rail and
       uvlo_ok, its outputs held by gates on vstore, the rail pulled to
       vss.
     - Built in zarect_logic_supply: rst_n is uvlo_ok and a power-good of
       the logic's rail, run and the start code's high lines are held
       through a gate and a pull-up while rst_n is low, the other lines
       into the blocks' inverters are pulled down while rst_n is low
       (the trim lines, which drive no gate, are not held), and the rail
       is pulled to vss. The Icarus case starts
       every register at x with rst_n high: with the power-good's reset
       the climb freezes with no unknown output, and without it code and
       trim stay unknown and no strobe comes (tests/logic/power_good_tb.sv,
       ``make test-logic``). ``make logic-release`` runs the routed netlist
       and its switch through a release (design notes, section 3, logic
       supply held off). Met.
   * - R53
     - high
     - A fourth stage adds about 30 fF on rf, so with a 25 fF cut and
       125 nH the coil at 1.1 tunes below code 0, and the detuned row is
       not shown to gain from four stages at equal budget.
     - The stage count, diode width, coil and fixed part chosen together
       at equal node budget with the drawn stage's capacitance, by the
       model first.
     - ``make stage-budget``: at the coil that each candidate's capacitance
       allows, four stages of 7.5 um deliver 1.7% less than three of
       10 um at slow_cold with the coil at 0.9 and 7.6% to 13.4% less
       elsewhere, four of 10 um 6.9% to 9.9% less (model fitted to each
       candidate's diodes). Three stages of 10 um are kept, and the system
       bench confirms them on the extracted core (R28). Met.
   * - R54
     - high
     - All arms off is 48 fF, which does not reach the release on its own,
       and a switched start circuit must draw less than the margin that
       the node leaves.
     - A staircase of both states at slow_cold before a switch-over level
       is chosen, the start code otherwise driven from a rail that is
       already high, the start circuit's draw budgeted.
     - The staircase of both states is recorded (design notes, section 3,
       two start states on the 125 nH node). All off carries the coil at
       0.9 only to about 0.27 V, and the start code driven from vstore
       charges only from about 0.6 V, so no switch-over level serves it,
       and the nominal coil leaves a band of about 20 mV. With the bank on
       an ideal 1.0 V rail the start code charges the coils at 0.9 and 1.0
       at every level run. The start code is now 12, the only code run
       that charges all three coils at 0.9 V at every corner. The rail
       pumped from rf that was built to drive it fails its DC balance at
       every corner (R57), so no rail that is already high is placed. The
       best multiplier clocked from vstore draws 1.63 nA at slow_cold's
       0.27 V wait against a +4.5 nA margin and 25.8 nA at tt's 0.3 V
       against +66.1 nA, but 512 nA at fast_hot's 0.6 V wait against
       -8.4 nA (start_mult, signoff sim, schematic). Not met: ``startup``
       in ``signoff/pending``.
   * - R55
     - medium
     - Inside a start state's hysteresis band both states are stable, and
       a held run settles into either.
     - The switching levels printed from the start circuit's own ramp, each
       level judged in the state that a rising vstore meets.
     - The start switch's trip edges from its own ramp are recorded
       (start_ramp, schematic switch alone: 0.894 V up at slow_cold with
       no lower edge on the falling ramp, 0.942 and 0.751 V at tt, 1.106
       and 0.843 V at fast_hot), but the switch is not placed in
       the core, so no level of the startup row is run in a forced state:
       ``startup`` in ``signoff/pending``.
   * - R56
     - medium
     - Each startup level is a 2 us run of about 6 CPU-minutes, and the
       census has about 15 CPU-minutes of room.
     - CI's startup levels as short runs from recorded levels at the
       limiting configurations only, the paying cut named first.
     - Not built, because the startup row is not met and does not enter
       CI: ``startup`` in ``signoff/pending``.
   * - R57
     - high
     - The rf-pumped rail was dropped on a race with vstore, while vstore
       waits where the all-off state stops and the rail only has to win
       its DC balance at the amplitude there.
     - The rail judged by its DC balance at the waiting amplitude, its
       time to trip stated, the gates switched on at once with
       hysteresis.
     - Built as a first attempt and judged (design notes, section 3, start
       rail judged by its DC balance). With every arm off vstore waits near
       0.28 V at slow_cold with the coil at 0.9, between 0.3 and 0.6 V at
       tt and just below 0.6 V at fast_hot, each at an rf peak near
       0.30 V (a copy of the startup bench with every arm off, signoff sim,
       extracted rectifier, bank and sense detector). There the pump gives
       0.09, 8 and 84 pA at the trip's upper edge against 1.03, 80.8 and
       9180 pA of switch draw, so the rail does not trip, and its time to
       trip is not defined. Attempts 2 to 4 are multipliers clocked from
       vstore, judged the same way (design notes, section 3, start rail
       clocked from vstore): at slow_cold the fourth gives 47.1 pA at the
       0.83 V edge with vstore at 0.27 V, and its rail climbs from 0.3 to
       0.75 V in about 3.0 ms by that balance and then trips 12.5 ms later
       in a run of the rail with the switch and the start arms (start_rail,
       make start-mult), the detector's own lag; at tt no run reached the
       trip; at fast_hot the rail does not reach the 1.108 V edge where
       vstore waits. Not met:
       ``startup`` in ``signoff/pending``.
   * - R58
     - high
     - Near its trip the pump has picoamperes to give, and a 1 nA detector
       holds the rail near 0.33 V.
     - Every DC load on the rail below a third of the pump's current at
       the upper edge at every corner, with no resistive sensing.
     - The switch senses through a thick-oxide diode divider and draws
       0.40 pA at 0.80 V and 1.03 pA at its 0.830 V edge at slow_cold, the
       pump's clamp 0.03 pA (start_loads and start_balance, operating
       points at an abstol of 1e-15 A and a gmin of 1e-17 S, schematic).
       The pump gives 0.09 pA there, and at tt and fast_hot the switch's
       draw is 30 and 330 times the third. The start arms, once tripped,
       draw 16.1 pA from 0.8 V at slow_cold (13.1 pA gate tunnelling) and
       5.68 nA at fast_hot (the off inverter nMOS), from a scratch copy of
       the extracted bank with that supply on a port of its own. The
       gate supply's draw in the tripped state, read over whole RF cycles
       at slow_cold, is 1.8 to 2.2 pA at 0.6 V and 15.6 to 15.9 pA at
       0.8 V, not the 0.2 to 2 nA that a part-cycle mean first gave. For
       the clocked rails the switch's 1.03 pA is a 46th of what the
       multiplier gives at slow_cold's edge and the limiter adds 0.18 pA;
       tt's 80.8 pA is about an eighth of 624 pA; but fast_hot's 9.18 nA
       exceeds the 5.35 nA that the multiplier gives at vstore 0.6 V. Not met:
       ``startup`` in ``signoff/pending``.
   * - R59
     - medium
     - A held-rail transient cannot resolve picoamperes against the
       microamperes of RF current in the pump capacitors.
     - The balance in DC: loads from operating points at a small abstol,
       the pump's output from the model's stage equations fitted to its
       own diodes, checked on transistors where it gives at least 1 nA.
     - Built for the first attempt (tools/start_balance.tcl on
       model/fit.tcl): the fit of the pump's eight diodes at their stage
       levels reads 16.2% to 23.0% above transistor runs of the pump at
       about 1.5 nA at the three corners. No long run from near the trip
       is made, because the rail does not reach it. For the clocked rails
       the balance is the mean current over whole ring periods with vstore
       and vrail held (start_mult, with known-answer cases), whose solver
       setting reads within 0.2% of runs at a tenth of the tolerances, and
       the run from near the trip is start_rail at slow_cold (make
       start-mult).
   * - R60
     - high
     - The pump's load on rf uses up the detuned row's margin of about
       1.4 fF.
     - Diodes as small as the balance allows, the load measured in the
       front end and paid at equal node budget.
     - The first attempt's pump (minimum diodes, 3 um pumps) puts 4.17 fF
       on rf at slow_cold by AC on its schematic (start_pump_ac), 1.28 fF
       of it the devices and the rest estimated wiring, and smaller pumps
       give less current still (2.43 fF for 0.026 pA). It is not placed on
       rf, so nothing is paid and detuned, the bank's margins and its range
       row stand as before. The clocked rails of attempts 2 to 4 put
       nothing on rf. Not built: ``startup`` in ``signoff/pending``.
   * - R61
     - high
     - The stated 2.2 nF does not carry the longest calibration that the
       logic allows at fast_hot.
     - The capacitance sized for the longest climb at the worst draw, or
       the clocked draw cut; the storage bench runs it.
     - Not built: ``calibration_storage`` in ``signoff/pending``.
   * - R62
     - medium
     - The README's results table has no row for the start from zero.
     - A results row with its state and run.
     - The README's results table has a row for the start from zero,
       marked not met, with its waiting levels and its runs.
   * - R63
     - low
     - The extracted sense detector has conductors coupled only through
       capacitance, and the benches gained solver aids for them.
     - The floating metal removed from the layout, each aid kept only
       where a run shows it is needed.
     - The eight nodes are the bodies of the detector's rppd bars, which
       Magic extracts as nodes on no device, not loose metal, so the layout
       has nothing to remove. A finger merge that folds their capacitance
       onto each resistor's terminals was built and run: without itl1=1000
       the model bench and the code map then converged at slow_cold with
       the same figures, and without the 1e12 ohm shunt or the replica's
       start levels they did not. It is not landed, because the model
       bench's levels recorded on it also carried a bank change that was
       taken back, so every aid stays. The system bench at tt reaches
       its operating point by gmin stepping with no transient fallback; at
       slow_cold it still falls back. Not met: ``operating_point`` in
       ``signoff/pending``.

6. Climb retry
==============

The climb's retry, which tries the first code upwards that reads not
better once more with the trim two codes lower, was reviewed in the same
way by a reviewer with no part in it, given the requirements, the
architecture, the change and the code map figures behind it. The reviewer
read the logic and ran copies of its testbenches in Icarus. The table
lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - medium
     - In both logic benches' plants the replica peaks where the load
       does, and the retry reads a fall past the peak as better (0.94 mV
       to code 22 in search_tb, 0.65 mV to code 24 in model_tb), one code
       past a best that the old logic found. The benches had been changed
       to accept it, and their checks restated the rule.
     - Those cases keep the plant's best as their expected code and are
       listed misses with their reason; a case with a rise under the skew
       shows the retry's gain; model_tb holds the frozen code's current
       to 85% of its sweep's best.
     - search_tb: three listed misses, one of them older, and the case of
       a rise under the skew; model_tb: two listed misses (make
       test-logic).
   * - C2
     - medium
     - The retry's pull is counted in trim codes, so it grows with the
       trim step, from 0.25 mV at slow_cold and 0.78 V to 1.5 mV at
       fast_hot and 1.3 V, and a fall at the top under it reads better.
     - None in the logic, because a pull in volts needs a separate offset
       element in the compare block. The trip point at the retry's trim is
       recorded at every corner, and the code maps at 10 ps put the load's
       peak at or above the code that the retry reaches where it moves
       the code (fast_hot, coil 1.0: code 16 delivers 1.7% more than 15).
     - make compare-retry; make codemap-step's settings (design notes,
       section 3, compare at the retry's trim and code map at the fine
       step).
   * - C3
     - low
     - With the raised trim at 1 the retry's trim is 0, one code under,
       which can leave a tie at the trip point.
     - The retry is taken only where the trim is at least twice the skew.
     - search_tb's case at trim 1 ends on its first failed trial, one
       trial before a retry would (make test-logic).
