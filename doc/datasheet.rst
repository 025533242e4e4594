================
zarect datasheet
================

zarect is a 915 MHz batteryless RF power front end for IHP SG13G2, meant
for a body-worn sensor patch. It delivers at least 1.0 uA into a 1.0 V
storage node from -18 dBm of available power and retunes its match at
every start-up, because on a body the coil and the antenna drift by about
10%.

1. Design
=========

A three-stage Dickson rectifier of diode-connected sg13_lv nMOS (10 um by
0.3 um, bulk to vss) with 14.5 um cap_cmim pump capacitors charges the
storage node vstore. The pumps' top plates are on rf and each pump node
sits on the middle diffusion of both its diodes, which keeps the node's
fixed capacitance low enough for a 122 nH coil. It sits behind an L-match of an off-chip coil and an on-chip 5-bit
bank of binary-weighted MIM units with nMOS switches, which forms the shunt
arm. Each off arm's drain is clamped near vstore by a diode-connected pMOS,
so that its capacitance does not drift after a code change. The rectifier
and the bank are drawn in Magic from the kit's device generators and are
simulated from their extraction.

When vstore passes 0.90 V, the UVLO releases the search logic. The UVLO is
a two-stage subthreshold comparator on a compensated 43 Mohm rhigh divider
whose tap is switched by its output, untrimmed. The logic first sets the
comparator's five-bit offset trim by a binary search with both inputs on one
level, and then climbs over the bank code from the start code. At each code
a replica sense detector, one Dickson stage on rf with a 50 ns bleed and a
20 ns ripple filter, gives vsense. A track-and-hold with a StrongARM
comparator and an SR latch compares it with the held level of the last
accepted code. The climb stops when neither neighbouring code is better,
freezes the code and gates its clock and the sense path, so that only
the UVLO and leakage draw from vstore. The replica's own load on rf while
it is enabled puts its optimum below the load's, so the climb resolves a
near-tie at the top of a climb upwards to the upper code (the retry
below). A brown-out resets the logic, and the
search runs again at the next release.

.. code-block:: text

    antenna 50R   coil 122 nH, Q 30   pad 60 fF   rf
     (bench) --------/\/\/\-------------+--------------------+---------------+
                                        |                    |               |
                                 zarect_bank         zarect_rectifier   zarect_sense
                                 5-bit cap_cmim      Dickson, 3 stages  replica diode,
                                 nMOS switches             |            hold, bleed, RC
                                        ^ code[4:0]        | vstore          | vsense
                                        |                  |                 v
                                 zarect_search (SV, d_cosim)          zarect_compare
                                   ^ clk_g   ^ rst_n   ^ better ------ track-and-hold + StrongARM
             clk 10 MHz --NAND3-+            |
             (bench)  run, uvlo_ok           zarect_uvlo <--- vstore, vref, ibias

The search logic is written in SystemVerilog and runs in ngspice through
d_cosim with Icarus. Its parameters and timing are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Parameter
     - Value
     - Meaning
   * - START_CODE
     - 12
     - bank code below and at the release, held on the bank by the logic's
       supply switch while the logic is off, the one code run that keeps
       every coil charging at 0.9 V at every corner
   * - Trim search
     - 3 clocks a bit
     - binary search of the five trim bits, bit 4 first, before the climb
   * - TRIM_SKEW
     - 1 trim code
     - added after the trim search, so that a tie reads not better
   * - Retry
     - once, 2 trim codes lower
     - a climb upwards that has accepted a step tries its first code that
       reads not better again with the trim lowered by twice TRIM_SKEW,
       where a near-tie reads better, and freezes at the code that trial
       leaves; a trim under twice TRIM_SKEW gets no retry
   * - Trial
     - 4 clocks (400 ns)
     - new code, two clocks of settling, strobe, and tracking of the new
       level when it is accepted
   * - TRIAL_LIMIT
     - 24 trials
     - the climb freezes at the last accepted code when it is reached

A NAND3 of clk, run and uvlo_ok on vstore forms the gated clock clk_g. run
changes only while clk is low, and uvlo_ok holds clk_g static below the
release, so no clock edge reaches the logic while vstore charges or once the
code is frozen.

2. Interface
============

The top cell zarect_top has the ports below. Every control block takes its
supply from vstore.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - rf
     - in
     - RF node after the off-chip coil, on a bond pad
   * - vstore
     - inout
     - rectifier output and supply of every control block, with a 2.2 nF
       storage capacitor to vss off the chip (section 3.2)
   * - vss
     - ground
     - ground and substrate
   * - clk
     - in
     - 10 MHz clock from the bench
   * - vref
     - in
     - 0.50 V reference from the bench
   * - ibias
     - in
     - 10 nA bias current, drawn from vstore

The benches drive the ports as listed below. The clock, the reference and
the bias come from the bench, and the same conditions hold for the figures
of section 3 unless a row names others.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Signal
     - Condition
     - Bench source
   * - vstore
     - 0.78 V to 1.3 V for the control blocks (vctl 0.78 V at slow_cold,
       1.0 V at tt, 1.3 V at fast_hot), 1.0 V in every delivered-current
       bench
     - 1.0 V source through 10 ohm, ramped from 0.75 V at 1 V/us through
       the release
   * - clk
     - 10 MHz (100.3 ns period, not locked to the carrier), 0 to 1.0 V,
       2 ns edges
     - pulse source through 1 kohm
   * - vref
     - 0.50 V
     - source through 10 kohm
   * - ibias
     - 10 nA
     - pMOS mirror on vstore from a 10 nA reference, so that the current
       falls to zero as vstore approaches the pin voltage and counts in the
       IP's own draw
   * - RF source
     - 915 MHz, 50 ohm, available power pav_dbm
     - sine source through 50 ohm
   * - Coil
     - 122 nH times the coil factor (0.9 to 1.1), Q 30 at 915 MHz
     - inductor and series resistor
   * - Pad
     - 60 fF on rf, stated for the bond pad, the bond and the coil's board
       terminal
     - capacitor on rf

The delivered current is the load current at 1.0 V, averaged over the last
200 RF cycles of the run and net of the IP's own draw. The corners are tt
(27 C), slow_cold (ss, 0 C, wcs passives) and fast_hot (ff, 70 C, bcs
passives).

3. Results
==========

Each figure names the run that made it and whether it comes from the
model, the schematic (kit devices with junction areas and estimated wire
loads) or an extracted layout. The rectifier, the bank and the sense
detector are drawn, so every bench that carries them simulates their
extraction, while the compare block, the UVLO and the supply switch are
still schematic. The
whole-circuit benches take the extraction with the fingers that Magic
splits merged back into copies of one finger. The search logic's routed
netlist runs on the kit's cell SPICE in the idle and logic benches, and the
system and startup benches carry its generated leakage equivalent, so the
delivered figures are net of its frozen leakage. The system bench runs the
logic itself through d_cosim, which draws nothing, so no system figure
includes the logic's clocked current (section 3.2). The system bench integrates with the
trapezoidal rule at reltol 2e-4 with a 40 ps step. Before the fingers were
merged, the start code moved and the compare lost four buffer stages, it
read the delivered current 0.3% above a reference run at reltol 1e-4 and
trtol 1, at the same codes, and no reference run has been made since
(design notes, section 2). On a flank the 40 ps step reads high: the
trapezoidal rule's warping moves the tuned node by about 0.8 LSB. At a
10 ps step, where halving the step moves a fixed code by at most 0.45%
(section 3.3), the system runs with the coil at 0.9 and 1.1 froze at CI's
code or one above it and read 0.5% to 1.6% under CI's runs, so the
detuned rows of section 3.1 come from the 10 ps runs.

3.1 Whole circuit
-----------------

The system bench runs the whole front end with the search logic from the
release to the freeze and then averages the delivered current from 0.8 us
after the freeze, over two bench clock periods of the current averaged over
one RF cycle. A run on past that window put each figure within 0.63% under
its settled value at every corner with the coil at 1.0 (make
system-settled, design notes, section 3, system bench settled, on the
125 nH node with the schematic detector). Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 11 11 11 13 16

   * - Figure
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Delivered current, typical
     - tt, coil 1.0, -18 dBm, frozen at code 13 after 3 trials, trim code 16
       and 14 for the retry, read 0.8 us after the freeze
     -
     - 2.06 uA
     -
     - at least 1.0 uA
     - system, signoff sim of commit 6d60106, extracted rectifier, bank and
       sense detector
   * - Delivered current, slow_cold
     - coil 1.0, frozen at code 11 after 3 trials, trim code 17
     -
     - 1.37 uA
     -
     - at least 1.0 uA
     - system, signoff sim of commit 6d60106, extracted rectifier, bank and
       sense detector
   * - Delivered current, fast_hot
     - coil 1.0, frozen at code 16 after 5 trials, trim code 16 and 14 for
       the retry, the logic's frozen leakage drawn
     -
     - 1.39 uA
     -
     - at least 1.0 uA
     - system, signoff sim of commit 6d60106, extracted rectifier, bank and
       sense detector
   * - Delivered current, mismatch
     - tt, 3 samples, frozen at code 13, trim codes 11, 20 and 18
     - 2.04 uA
     -
     - 2.09 uA
     - at least 1.0 uA
     - system, signoff sim of commit 6d60106, extracted rectifier, bank and
       sense detector
   * - Delivered current, detuned
     - slow_cold, coil 0.9, 10 ps step, read over four periods of the
       clock's beat with the carrier, frozen at code 20 after 10 trials,
       trim code 17 and 15 for the retry; three mismatch samples froze at
       code 20 after 10 trials with 0.897, 0.889 and 0.928 uA
     - 0.889 uA (mismatch, missed)
     - 0.909 uA
     - 0.928 uA (mismatch)
     - at least 0.9 uA
     - system, signoff sim of commit 6d60106 with make step-error's
       settings, extracted rectifier, bank and sense detector
   * - Delivered current, detuned
     - slow_cold, coil 1.1, 10 ps step, four beat periods, frozen at code 4
       after 10 trials, trim code 17
     -
     - 1.69 uA
     -
     - at least 0.9 uA
     - system, signoff sim of commit 6d60106 with make step-error's
       settings, extracted rectifier, bank and sense detector
   * - Delivered current, detuned
     - coil 0.9 and 1.1 at tt and fast_hot, 10 ps step, four beat periods
       (codes 23, 6, 27 and 7 after 12, 8, 16 and 7 trials)
     - 1.14 uA (fast_hot, coil 0.9)
     -
     - 2.32 uA (tt, coil 1.1)
     - at least 0.9 uA
     - system, signoff sim of commit 6d60106 with make step-error's
       settings, extracted rectifier, bank and sense detector
   * - Calibration time
     - every system run at -18 dBm at the 40 ps step, trim search included;
       at 10 ps fast_hot with the coil at 0.9 took 8.50 us and 16 trials
     - 3.28 us (tt, coil 1.0)
     - 3.28 us (tt, coil 1.0)
     - 8.10 us (fast_hot, coil 0.9, 15 trials)
     - at most 12 us
     - system, signoff sim of commit 6d60106, extracted rectifier, bank and
       sense detector
   * - Held start level minus vsense
     - coil 1.0, -18 dBm, three corners
     - 0.022 mV
     -
     - 0.035 mV
     - within 0.3 mV (R13)
     - system, signoff sim of commit 6d60106, extracted rectifier, bank and
       sense detector
   * - clk_g rises while uvlo_ok is low
     - coil 1.0, -18 dBm, three corners
     -
     - 0
     -
     - none (R16)
     - system, signoff sim of commit 6d60106, extracted rectifier, bank and
       sense detector
   * - Efficiency, stretch
     - tt, coil 1.0, -10 dBm, 16.85 uA at code 10 after 4 trials
     -
     - 16.9%
     -
     - 30% (stretch, missed; gates nothing)
     - system, signoff sim of commit 6d60106, extracted rectifier, bank and
       sense detector
   * - Step error, detuned
     - slow_cold, coil 0.9, 10 ps step against the bench's 40 ps, both read
       over four periods of the clock's beat with the carrier
     -
     - -2.0%
     -
     - recorded
     - make step-error, signoff sim of commit 6d60106, extracted rectifier,
       bank and sense detector; the 40 ps run froze at code 19 after 9
       trials with 0.928 uA, the 10 ps run at code 20 after 10 trials with
       0.909 uA

3.2 Start-up, UVLO and storage draw
-----------------------------------

The start-up figures hold vstore at one level a run with the logic in reset,
and the UVLO bench ramps vstore at 0.25 mV/us through both thresholds. The
table gives their figures with the storage draw once frozen, the search
logic's own current and the storage capacitance that the calibration
needs.

.. list-table::
   :header-rows: 1
   :widths: 16 22 11 11 11 13 16

   * - Figure
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Start-up, net current into vstore
     - slow_cold, coil 1.0, vstore 0.3, 0.5 and 0.7 V, logic in reset
     - -32.1 nA (0.5 V, last window)
     -
     - +1231 nA (0.7 V)
     - positive (missed)
     - startup, signoff sim, extracted rectifier and bank; the whole
       staircase not run
   * - Start-up, detuned
     - slow_cold, coil 0.9 and 1.1, vstore 0.3, 0.5, 0.7 and 0.94 V
     - -257 nA (coil 1.1, 0.94 V)
     -
     - +2631 nA (coil 1.1, 0.3 V)
     - positive (missed)
     - startup, signoff sim, extracted rectifier and bank
   * - UVLO rising threshold
     - three corners, 30 samples each
     - 0.894 V
     - 0.903 V
     - 0.912 V
     - 0.86 to 0.94 V
     - uvlo, clean-clone .ci/run of commit d6752f1, schematic
   * - UVLO hysteresis
     - three corners, 30 samples each
     - 97.2 mV
     - 97.8 mV
     - 103.9 mV
     - 60 to 120 mV
     - uvlo, clean-clone .ci/run of commit d6752f1, schematic
   * - UVLO threshold, dynamic part
     - 0.05 against 0.25 mV/us, three corners
     - 1.7 mV
     -
     - 1.9 mV
     - 3 mV budget
     - make uvlo-slow, schematic
   * - uvlo_ok at vstore 1.3 V
     - three corners
     - 1.0 of vstore
     -
     -
     - at least 0.9
     - uvlo, signoff sim, schematic
   * - Storage draw once frozen
     - tt, RF off, routed logic frozen at code 12, 43.9 nA of it the
       logic's, 0.19% below the settled draw
     -
     - 100.2 nA
     -
     - at most 150 nA
     - idle, signoff sim of commit 6d60106, extracted rectifier, bank and
       sense detector, routed logic on the kit's cells
   * - Logic leakage, frozen
     - routed netlist at vctl, code 14, trim code 1
     - 1.42 nA (slow_cold, 0.78 V)
     - 42.3 nA (tt, 1.0 V)
     - 1.86 uA (fast_hot, 1.3 V)
     - recorded
     - logic_leak, clean-clone .ci/run of commit d6752f1, kit's cells with
       routed wiring
   * - Logic leakage, in reset
     - routed netlist at vctl
     - 1.44 nA (slow_cold)
     - 41.5 nA (tt)
     - 1.80 uA (fast_hot)
     - recorded
     - logic_leak, same run
   * - Leakage equivalent against the netlist
     - reset and frozen, three corners
     - -1.98% (slow_cold, reset)
     -
     - +0.38% (fast_hot, frozen)
     - within 25% (R33)
     - logic_leak, same run
   * - Logic current, release to freeze
     - routed netlist at vctl, 33 clocks at 10 MHz, five trim decisions and
       three trials
     - 10.92 uA (slow_cold, 0.78 V)
     - 14.69 uA (tt, 1.0 V)
     - 22.30 uA (fast_hot, 1.3 V)
     - recorded (R34)
     - make logic-clocked, signoff sim, kit's cells with routed wiring
   * - Storage capacitance needed
     - calibration from release to freeze on the capacitor alone, lowest
       vstore 20 mV above the falling threshold, every system run at
       -18 dBm
     - 0.62 nF (slow_cold, coil 1.0)
     - 0.75 nF (tt, coil 1.0)
     - 2.72 nF (fast_hot, coil 0.9)
     - 2.2 nF stated (missed at fast_hot, coil 0.9)
     - system, signoff sim of commit 6d60106, with make logic-clocked

A patch carries the calibration on its storage capacitor alone. Between
the release and the freeze the routed logic draws 10.9 to 22.3 uA at vctl
(measured on the routed netlist before the climb's retry),
seven times what the frozen front end delivers at tt, and the front end
takes a further 2.43 to 3.69 uA (the system bench's cal_iout_ua, signoff
sim of commit 6d60106). From the release, vstore may fall by the UVLO's
smallest hysteresis, 97.2 mV, less 20 mV of margin. The largest calibration
charge, 210.1 pC at fast_hot with the coil at 0.9 over 8.10 us and 15
trials, needs 2.72 nF, 24% over the 2.2 nF capacitor from vstore to vss
that is stated, which was sized on the 113 nH node (161.6 pC over 6.50 us,
2.09 nF). At a 10 ps step the same point took 16 trials in 8.50 us,
220.4 pC, which needs 2.85 nF. The logic's figure there is taken at 1.3 V, above
the calibration's 0.80 to 0.94 V, and the frozen equivalent's leakage is
counted in both terms, so the figure errs high. With 2.2 nF the start from
zero takes milliseconds (6.5 ms at tt with the coil at nominal, model), and
no bench runs the calibration on the capacitor itself (section 5).

3.3 Rectifier, bank and code map
--------------------------------

The drawn blocks are judged on their own benches, and the code map runs the
whole front end at fixed codes. Their figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 11 11 11 13 16

   * - Figure
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Drawn rectifier alone, tuned shunt
     - -18 dBm, 125 nH, three corners
     - 1.69 uA (slow_cold)
     - 2.40 uA (tt)
     - 3.25 uA (fast_hot)
     - at least 1.0 uA
     - rectifier_match, clean-clone .ci/run of commit d6752f1, extracted
   * - Rectifier input capacitance
     - three corners, 0.57 V at rf
     - 70.8 fF
     -
     - 71.7 fF
     - at most 100 fF (R1)
     - rectifier, clean-clone .ci/run of commit d6752f1, extracted
   * - Bank margins around the tuned node
     - 125 nH, three corners
     - 12.1 LSB (slow_cold, below)
     -
     - 18.9 LSB
     - at least 12 LSB (R8)
     - bank, clean-clone .ci/run of commit d6752f1, extracted bank and rectifier
   * - Bank range, coil at 0.9 and 1.1
     - 125 nH, three corners
     - 3.1 LSB
     -
     - 6.3 LSB
     - at least 1 LSB
     - bank, clean-clone .ci/run of commit d6752f1, extracted bank and rectifier
   * - Lowest off-arm Q
     - slow_cold, code 0
     -
     - 288
     -
     - at least 200 (R25)
     - bank, clean-clone .ci/run of commit d6752f1, extracted bank and rectifier
   * - Lowest on-arm Q
     - slow_cold, code 31, 1.0 V of gate drive
     -
     - 83.7
     -
     - at least 80 (R6, R36)
     - bank, clean-clone .ci/run of commit d6752f1, extracted bank and rectifier
   * - Bank capacitance 200 ns after the MSB turns off
     - -18 and -10 dBm, three corners, vstore at vctl
     - 0.0013 LSB
     -
     - 0.033 LSB
     - within 0.1 LSB (R14)
     - bank_step, clean-clone .ci/run of commit d6752f1, extracted bank and
       rectifier
   * - Largest drain voltage of the bank's switches and the rectifier's
       diodes
     - -18 and -10 dBm, three corners, vstore at vctl
     - 1.135 V (slow_cold, -18 dBm)
     - 1.477 V (tt, -18 dBm)
     - 1.957 V (fast_hot, -10 dBm)
     - at most 1.65 V, the thin oxide's rating (missed at fast_hot, R38)
     - bank_step, clean-clone .ci/run of commit d6752f1, extracted bank and
       rectifier
   * - Code map, peak delivered current
     - -18 dBm, 10 ps step, read over four periods of the clock's beat with
       the carrier, codes around the peaks, no logic on vstore
     - 0.912 uA (slow_cold, coil 0.9, code 20)
     - 2.093 uA (tt, coil 1.0, code 14)
     - 3.014 uA (fast_hot, coil 1.1, code 7)
     - recorded
     - make codemap-step's settings, signoff sim, extracted rectifier, bank
       and sense detector (design notes, section 3, code map at the fine
       step)
   * - Compare error limit from the code map
     - smallest vsense step towards a better code from a code under 1.0 uA,
       slow_cold, coil 0.9, codes 18 to 21, 10 ps step
     - 1.30 mV (code 19)
     -
     -
     - 1.26 mV, the compare bench's step and compare_error's limit, is
       held
     - make codemap-step's settings, signoff sim, extracted rectifier, bank
       and sense detector

3.4 Sense detector and compare block
------------------------------------

The sense and compare benches judge the drawn sense detector and the
schematic compare block at each corner's tuned amplitude and at vstore
equal to vctl. The detector's own configuration judges its settling on a
bench that carries it alone, with a load of kit devices equal to the
compare block's tracking input. The table gives their figures.

.. list-table::
   :header-rows: 1
   :widths: 16 22 11 11 11 13 16

   * - Figure
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Sense level
     - each corner's tuned amplitude (0.56, 0.61, 0.5 and 0.6 V)
     - 195.3 mV (slow_cold)
     - 203.2 mV (tt)
     - 309.3 mV (fast_hot, 0.6 V)
     - 200 to 600 mV (missed at slow_cold)
     - sense_step, clean-clone .ci/run of commit c073abe, extracted detector, schematic compare
   * - Sense settling, 300 ns after a 50 mV fall
     - each corner's tuned amplitude
     - 0.0003 mV
     -
     - 0.0011 mV
     - at most 0.3 mV (R22)
     - sense_step, clean-clone .ci/run of commit c073abe, extracted detector, schematic compare
   * - Sense fall time constant
     - each corner's tuned amplitude
     - 43.0 ns
     -
     - 57.1 ns
     - at most 60 ns (R22)
     - sense_step, clean-clone .ci/run of commit c073abe, extracted detector, schematic compare
   * - Sense ripple, peak to peak
     - each corner's tuned amplitude
     - 0.088 mV
     -
     - 0.192 mV
     - at most 0.3 mV (R17)
     - sense_step, clean-clone .ci/run of commit c073abe, extracted detector, schematic compare
   * - Sense load change, en high to low
     - each corner's tuned amplitude, in the bank's 2.76 fF LSB at tt
     - 0.20 LSB
     -
     - 0.43 LSB
     - at most 0.3 LSB (missed at fast_hot)
     - sense_step, clean-clone .ci/run of commit c073abe, extracted detector, schematic compare
   * - Compare decisions at the error limit
     - +1.26 mV, -1.26 mV, a tie and a tracked tie at the logic's held
       ages; vsense 0.2, 0.4 and 0.6 V; vstore at vctl; three corners, no
       mismatch
     - all right
     -
     -
     - every decision right
     - compare, clean-clone .ci/run of commit c073abe, schematic
   * - Compare trip point above a tie, first trial, trimmed
     - same runs, trim search ending at code 16
     - 0.06 mV (slow_cold)
     - 0.31 mV (tt, 0.4 V)
     - 0.56 mV (fast_hot, 1.3 V, 0.6 V)
     - positive, so a tie reads not better
     - compare, clean-clone .ci/run of commit c073abe, schematic
   * - Compare trip point at the retry's trim
     - vsense 0.2 V, trim two codes under the skewed one (code 14), at vctl
       and at vstore 1.0 V, no mismatch
     - -1.06 mV (fast_hot, 1.3 V)
     - -0.56 mV (tt)
     - -0.19 mV (slow_cold, 0.78 V)
     - negative, so a tie reads better; -0.44 mV at slow_cold and -0.94 mV
       at fast_hot at 1.0 V
     - make compare-retry, signoff sim, schematic
   * - Compare decision time at the error limit
     - same runs
     - 1.9 ns
     -
     - 9.7 ns (slow_cold, 0.2 V)
     - at most 20 ns
     - compare, clean-clone .ci/run of commit c073abe, schematic
   * - Compare tracking error after one clock
     - 3 mV step, same runs
     - -0.033 mV
     -
     - 0.168 mV (fast_hot, 0.2 V)
     - within 0.3 mV
     - compare, clean-clone .ci/run of commit c073abe, schematic
   * - Compare input-referred error, trimmed
     - tt, 0.4 V, 30 samples, 3 sigma, sampling noise estimate included
     -
     - 1.12 mV
     -
     - at most 1.26 mV, the code map's error limit
     - compare, clean-clone .ci/run of commit c073abe, schematic

Each side of the track-and-hold tracks through one nMOS of 1 um by
0.13 um whose gate rests at vsense and is lifted by about three quarters
of vstore while it tracks. The largest gate-to-terminal voltage in the
block at fast_hot, 1.3 V and 0.6 V of vsense is 1.58 V (signoff sim,
schematic). The compare error limit comes from the whole code map
(section 3.3).

3.5 Search logic and model
--------------------------

The search logic is judged in Icarus and through the kit's stock OpenROAD
flow, and the real-number model against its own sweep and against the
front end. Their figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 11 11 11 13 16

   * - Figure
     - Condition
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Search logic, worst slack
     - stock OpenROAD flow, slow and fast corners, 5% derate, 100 ns clock
     - 0.067 ns hold (fast)
     -
     - 77.42 ns setup (slow)
     - at least 0 ns
     - flow, clean-clone .ci/run of commit d6752f1, routed gate netlist
   * - Search logic, routing violations
     - same run
     -
     - 0
     -
     - none
     - flow, clean-clone .ci/run of commit d6752f1, routed gate netlist
   * - Logic bench around the model
     - peaks above, below and at both ends, a flat response, a brown-out and
       the trial limit
     -
     - 0 failures of 197 checks
     -
     - no failure
     - logic, clean-clone .ci/run of commit d6752f1, model with typed-in tt
       parameters
   * - Model, calibrated code against its own 32-code sweep
     - coil 0.9, 1.0 and 1.1, -18 dBm, three corners, six fitted diodes and
       the bank (codes 23, 14, 6 at tt, 20, 12, 5 at slow_cold, 26, 16, 7 at
       fast_hot)
     - 100%
     -
     - 100%
     - at least 85%
     - model, clean-clone .ci/run of commit d6752f1, fitted to the extracted
       rectifier and bank
   * - Model current lost with the compare error forced to +2.5 mV and -2.5 mV
     - coil 0.9, 1.0 and 1.1, -18 dBm, three corners
     - 0.3% (slow_cold, coil 1.1)
     - 1.3% (tt, coil 1.0)
     - 5.6% (fast_hot, coil 0.9)
     - recorded (R4), no limit
     - model, clean-clone .ci/run of commit d6752f1
   * - Model against the front end at its code
     - coil 1.0, -18 and -20 dBm, three corners, the front end settled
       within 0.01% of its extrapolated figure (15 ps step, about 3% high
       at slow_cold and -20 dBm on the 113 nH core)
     - +1.09% (slow_cold, -18 dBm)
     - +1.86% (tt, -18 dBm)
     - +8.66% (fast_hot, -20 dBm)
     - within 15%
     - model, clean-clone .ci/run of commit d6752f1, fitted to the extracted
       rectifier and bank, against the extracted rectifier and bank

4. Figures
==========

The figures are drawn by tools/datasheet_figures.tcl from the runs of make
datasheet-runs, which keeps the waveforms and sweep data under build/. The
runs shown were made on the circuit of commit 6d60106, the 122 nH node,
one thread a run, with the rectifier, the bank and the sense detector
extracted and the compare block and the UVLO schematic. The transistor sweeps
were run at tt alone, and the other corners are shown by the model. The
circuit carries the logic's leakage equivalent, about 44 nA at tt, which
the model leaves out. The system runs integrate at the bench's 40 ps step.

4.1 Delivered current against available power
---------------------------------------------

The transistor points are system-bench runs at tt with the coil at 1.0, one
for each power from -22 dBm to -10 dBm in 2 dB steps, each calibrating from
the release (make datasheet-sweep). The model curves are the real-number
model at each corner on the parameters that the model bench fitted there
with the coil at 1.0 and -18 dBm (make datasheet-model), with only the
power changed. Away from -18 dBm they extrapolate the fit. At -22 dBm the
transistors deliver -0.038 uA and the model at slow_cold -0.032 uA, both a
net draw, and those points lie below the axis.

.. figure:: figures/delivered_power.png
   :alt: delivered current against available power

   Delivered current into 1.0 V against available power, coil 1.0.
   Transistors at tt from the system bench with the extracted rectifier,
   bank and sense detector, and the model at every corner, fitted at
   -18 dBm.

The transistor points are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 16 14 14

   * - Power
     - Frozen code
     - Trials
     - Calibration
     - Delivered
     - Efficiency
     - CPU
   * - -22 dBm
     - 13
     - 3
     - 3.28 us
     - -0.038 uA
     - -0.60%
     - 7.2 min
   * - -20 dBm
     - 13
     - 3
     - 3.28 us
     - 0.577 uA
     - 5.77%
     - 6.4 min
   * - -18 dBm
     - 13
     - 3
     - 3.28 us
     - 2.064 uA
     - 13.0%
     - 5.9 min
   * - -16 dBm
     - 12
     - 2
     - 2.88 us
     - 4.295 uA
     - 17.1%
     - 5.9 min
   * - -14 dBm
     - 12
     - 2
     - 2.88 us
     - 7.383 uA
     - 18.5%
     - 6.6 min
   * - -12 dBm
     - 11
     - 3
     - 3.28 us
     - 11.462 uA
     - 18.2%
     - 7.4 min
   * - -10 dBm
     - 10
     - 4
     - 3.68 us
     - 16.851 uA
     - 16.9%
     - 7.4 min

The raised trim code was 16 or 17 in the nine runs, and a climb upwards
that found a better code ended on its retry two trim codes lower (trim 14
or 15 at -22 to -18 dBm and with the coil at 0.9). The frozen code falls from 13
to 10 as the power rises, where the model's climb holds code 14 or 15 at
tt at every power. At -10 dBm the model reads 17.09 uA against the
transistors' 16.85 uA, and at -20 dBm 0.610 uA against 0.577 uA. The runs
took 67.4 CPU-minutes in all, one thread a run beside seven other runs on
the host.

4.2 Delivered current against the coil
--------------------------------------

The model curves take the same fitted parameters with the coil factor
stepped from 0.85 to 1.15 in steps of 0.025 at -18 dBm. The transistor
points are the system bench at tt with the coil at 0.9, 1.0 and 1.1 (make
datasheet-sweep). At 0.9 and 1.1 the transistors froze at codes 22 and 5,
after 12 and 9 trials, with 1.685 uA and 2.335 uA, where the model's climb
gives codes 23 and 6 with 1.737 uA and 2.416 uA. The model bench's own rows
fit the model again at each coil, which this figure does not. At slow_cold
the model gives 0.910 uA with the coil at 0.9 and falls below 0.9 uA just
under it.

.. figure:: figures/delivered_coil.png
   :alt: delivered current against the coil factor

   Delivered current into 1.0 V at -18 dBm against the coil factor. The
   model at every corner, fitted at coil 1.0, and the transistors at tt
   from the system bench with the extracted rectifier, bank and sense
   detector.

4.3 Calibration trace
---------------------

The trace comes from the calibration trace bench (make calibration-trace),
which runs the system bench's circuit and measurement at tt with the coil at
0.9 and -18 dBm and writes the bank code, the trim code, vsense and v(rf)
into its run folder under build/. The rf amplitude is the largest magnitude
of v(rf) in each 10 ns. The logic is released at 0.33 us, and vsense charges
to the replica's unbled level until sense_en turns the bleed on once the
release is synchronised. The trim search tries 16, 24, 20, 18 and 17, and
the skew then adds one code to its result, 16, which leaves the trim at 17.
The climb steps from the start code 12 up to 23 in eleven trials and finds
23 not better; its retry tries 23 once more with the trim at 15 at
6.72 us, finds it not better again and freezes at 22 at 7.23 us, 6.89 us
after the release, with 1.685 uA delivered (signoff sim of commit
6d60106). The run took 10.8 CPU-minutes.

.. figure:: figures/calibration_trace.png
   :alt: calibration trace

   Bank code, trim code, vsense and rf amplitude against time at tt, coil
   0.9 and -18 dBm. System bench with the extracted rectifier, bank and
   sense detector and the schematic compare block and UVLO.

4.4 UVLO hysteresis
-------------------

The UVLO trace bench (make uvlo-trace) ramps vstore from 0.70 V to 1.00 V
and back at 0.25 mV/us, the UVLO bench's rate across its thresholds, through
100 ohm with 100 pF on the node, with uvlo_ok driving one kit inverter on
vstore. Read where uvlo_ok crosses half of vstore, it rises at 0.903 V and
falls at 0.805 V, 97.8 mV of hysteresis (tt, schematic, no mismatch).

.. figure:: figures/uvlo_loop.png
   :alt: UVLO hysteresis loop

   uvlo_ok against vstore on a slow ramp up and down at tt, schematic UVLO.

4.5 Layouts
-----------

The drawn rectifier, bank and sense detector are shown below from the GDS
that make layout writes, with devices, wiring and MIM plates visible and
implants hidden. Every block on rf is simulated from its extraction in the
benches that carry it.

.. figure:: figures/zarect_rectifier_layout.png
   :alt: rectifier layout

   zarect_rectifier, drawn layout. The six diodes of the three Dickson
   stages sit in one row between the pump capacitors above, whose top
   plates are joined as rf, and the storage capacitors below.

.. figure:: figures/zarect_bank_layout.png
   :alt: bank layout

   zarect_bank, drawn layout. The array of MIM units inside a ring of
   dummy units, with the switches below it.

.. figure:: figures/zarect_sense_layout.png
   :alt: sense detector layout

   zarect_sense, drawn layout, 51.4 um by 47.2 um. The pump capacitor
   stands with the two diodes and the enable buffer above a channel that
   carries hold, mid and vsense, and the hold capacitor, the bleed, the two
   filter resistors and the two filter capacitors stand below it in one
   row. The resistors are straight rppd segments in series.

5. Limitations
==============

No ESD device sits on rf. A junction to vss would conduct on the RF trough,
and the kit's analog pad clamps need an iovdd that a batteryless die does
not have. The pin must be handled as an unprotected one.

The bond pad, the bond and the coil's board terminal are one stated
capacitance of 60 fF on rf in every bench that carries the coil (about
25 fF for a 70 um TopMetal2 pad with no metal beneath it and about 35 fF for
the bond and a coil placed at the pad). The pad is not drawn, and a larger
capacitance moves the tuned code down and takes from the bank's margin.

The compare block, the UVLO and the supply switch are still schematic,
with estimated wire loads, in all benches. The rectifier, the bank and the
sense detector are simulated from their extraction, which holds
capacitance only. The search
logic runs as RTL through d_cosim, and no bench carries its supply current.

The rows and parts below are not met or not built yet. signoff/pending
lists them with the benches' own open items (the compare block's supply
and charge and the system bench's operating point). Each
is printed by CI and none is waived.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row or part
     - State and best figure
   * - Efficiency at -10 dBm (stretch row)
     - 16.9% at tt against 30% (system, signoff sim of commit 6d60106).
       The row is printed and gates nothing.
   * - Delivered current, detuned, at a 10 ps step
     - At slow_cold with the coil at 0.9 the calibrated front end delivers
       0.909 uA at code 20, 1.0% over the 0.9 uA row, and one of three
       mismatch samples 0.889 uA (section 3.1). CI's 40 ps bench reads
       the point high and passes it. Three attempts are recorded (design
       notes, section 3, detuned attempts 5 to 7), and the row is out of
       reach on this node at the fine step.
   * - Start-up from zero (R23, R27, R47, R49, R54, R57)
     - The startup bench is a record out of CI and is not met. With the
       start code 12 held by the logic's supply switch and the logic
       unpowered, slow_cold stalls between about 0.3 V and 0.6 V
       (-35.3 nA at 0.5 V with the coil at 0.9, -3.2 nA with the coil at
       1.0), where all arms off detune the node and the driven start code
       is half on and lossy, while tt charges at every level run (+54.5 nA
       at 0.3 V with the coil at 0.9) and every coil run charges at the
       release level (+35.2 nA at slow_cold and 0.9 V, +270 nA at fast_hot
       and 0.94 V, both with the coil at 0.9). The slow_cold band needs the
       start code driven from a rail that is already high, and no rail
       tried holds one (``make startup`` and signoff sim, extracted
       rectifier and bank; design notes, sections 2 and 3). With every
       arm off vstore waits at an rf peak near 0.30 V at every corner,
       where a rail pumped from rf (four stages, 4.1 fF on rf, schematic)
       gives 0.09 pA at its 0.83 V trip at slow_cold against 1.03 pA of
       its switch's draw, so it does not trip and is not placed in the
       core (R57 to R60; design notes, section 3, start rail judged by its
       DC balance). The best rail so far, a multiplier clocked from vstore
       that puts nothing on rf (schematic, not in the core), trips at
       slow_cold with the coil at 0.9 about 15.5 ms after its rail passes
       0.3 V with vstore waiting at 0.27 V: 3.0 ms to 0.75 V by its DC
       balance (start_mult, signoff sim), then 12.5 ms in a run of the rail
       with its switch and the start arms (start_rail, make start-mult).
       With the coil at 1.0 vstore rises past 0.27 V, and at its 0.57 V
       wait the multiplier draws 202.8 nA against a +23.4 nA margin
       (4.90 nA into 0.83 V, start_mult), so vstore waits lower while the
       rail trips, and that time to the trip is not yet known from a run.
       At fast_hot it does not reach its trip where vstore waits, and at
       slow_cold with vstore at 0.94 V its rail reaches 1.632 V (design
       notes, section 3, start rail clocked from vstore).
   * - Model charging step
     - On the stated 2.2 nF and a 40 nA draw, from zero at -18 dBm the
       model reaches the release at tt (6.54 ms at coil 1.0, 3.16 ms at 1.1)
       and fast_hot (0.84 to 5.61 ms), but stalls at slow_cold (0.373 V at
       coil 1.0, 0.473 V at 1.1, 0.003 V at 0.9) and at tt with the coil at
       0.9 (0.233 V). From the release to the freeze it carries the logic's
       clocked current and keeps the lowest vstore 30 mV (fast_hot, coil
       0.9) to 77 mV above the falling threshold (signoff sim of the model
       bench on the 125 nH node, model), but it leaves the compare block's
       draw out.
   * - Sense load change, fast_hot
     - 0.344 LSB at 0.5 V and 0.431 LSB at 0.6 V of the drawn bank's
       2.76 fF LSB at tt (clean-clone CI run of commit c073abe, extracted
       detector) against 0.3 LSB. Most of it is the rectifying diode's
       channel charge while it conducts. At fast_hot the climb froze at
       code 25 with the coil at 0.9, where the code map's delivered peak is
       code 26, 0.2% more.
   * - Sense level, slow_cold
     - At the tuned amplitude, 0.61 V at code 11 by the code map, vsense is
       195.3 mV on the drawn detector (clean-clone CI run of commit
       c073abe) against the compare block's 200 mV. The compare bench
       decides steps from 20 mV of vsense, so the climb is not stopped by
       it.
   * - Calibration on the storage capacitor (R34, R39, R41)
     - The routed logic draws 10.9 to 22.3 uA between release and freeze
       (make logic-clocked, section 3.2), but every bench holds vstore by a
       source, and the system bench runs the logic through d_cosim, which
       draws nothing. The 2.2 nF storage capacitance is stated from the
       clocked runs and the system bench's calibration draw, not from a run
       on the capacitor, and the droop's bias on each comparison is not
       judged. The clocked runs take 26 to 51 CPU-minutes a corner, so CI
       does not run them.
   * - Logic leakage at 70 C
     - Frozen, the routed logic's leakage equivalent draws 1.46 uA at
       fast_hot and 1.0 V (its operating point alone, commit 6d60106), about
       half of what the rectifier gives there, so the fast_hot runs deliver
       1.39 uA (coil 1.0, 40 ps step) and 1.14 uA (coil 0.9, 10 ps step). No power gating of the
       logic is drawn.
   * - Device voltages (R38)
     - The off arms' drains reach 1.957 V at fast_hot and -10 dBm and
       1.796 V at -18 dBm with vstore at 1.3 V (bank_step, clean-clone CI run of commit d6752f1,
       extracted bank) against the 1.65 V that the kit's process
       specification states for the thin oxide. Five clamp designs are
       recorded (design notes, section 3, off-drain level attempts); the
       best reads 1.504 V on the schematic bank but its level at slow_cold
       is set by leakage, and it is not drawn.
