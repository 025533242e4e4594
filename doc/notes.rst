===================
zarect design notes
===================

1. Operating point
==================

The rectifier was sized first, because its input impedance sets the coil,
the node capacitance and the bank. One diode-connected sg13_lv_nmos of
10 um by 0.3 um (two fingers, bulk to vss) was swept in DC from -0.4 V to
0.3 V at tt (27 C) and at slow_cold (ss, 0 C). Is and N were fitted to the
forward region from 40 mV to 160 mV as I = Is exp(V/(N VT))(1 - exp(-V/VT)),
and Rsh from the reverse current at -1/6 V beyond the ideal diode's.

The table gives the fitted values and the point that the subthreshold model
solves for three stages (six diodes, each holding 1/6 V) into the 1.0 V load.
Each diode carries the load current, so VA follows from
Iout = Is (exp(-Vd/(N VT)) I0(VA/(N VT)) - 1) - Vd/Rsh, and the six diodes in
parallel at RF give Rp = VA / (6 * 2 Is exp(-Vd/(N VT)) I1(VA/(N VT))).
These are model figures from the schematic diode's DC sweep.

.. list-table::
   :header-rows: 1

   * - Corner
     - Is
     - N
     - Rsh
     - VA at 2.0 uA
     - Rp at 2.0 uA
     - Input power
   * - tt
     - 0.77 nA
     - 1.22
     - 101 Mohm
     - 486 mV
     - 20.9 kohm
     - 5.6 uW
   * - slow_cold
     - 0.019 nA
     - 1.19
     - 3.5 Gohm
     - 557 mV
     - 23.8 kohm
     - 6.5 uW

Is falls by a factor of 40 at slow_cold, but N VT falls too, so the model
needs only 70 mV more amplitude there. Three stages were chosen from
schematic sweeps at slow_cold. With a 100 nH coil, three stages gave 1.1 uA
at the best shunt capacitance, four stages 1.4 uA, and three stages with
20 um diodes 0.7 uA. Raising the coil to 130 nH then took three stages to
1.9 uA, so the coil, not the stage count, was the limit. Two stages and four
stages with the larger coil were not swept.

The coil and the node were then chosen from transient sweeps of the
rectifier behind the 50 ohm source at -18 dBm, with the coil at Q 30 and an
ideal shunt capacitor swept in 10 fF steps (schematic, 1.2 us runs averaged
over the last 200 RF cycles). The model's omega L = sqrt(Rs Rp) gives about
180 nH, but the sweeps peaked at 2.2 uA at slow_cold for 150 to 160 nH and
fell only 10% at 130 nH. The coil is 140 nH, which puts the tuned node at
C_node = 1/(omega^2 L) = 216 fF and the tuned code at 15, in the middle of
the bank. With bulk to source in an isolated p-well the tt peak was 9%
higher. Bulk to vss was kept, because it needs no isolation well in the
layout.

At the tuned amplitude of 0.57 V the rectifier bench gives Rp = 24 kohm and
Cp = 61 fF at tt, so omega Rp Cp is 8 and the rectifier takes less than a
third of the node (schematic, the CI run named in the README). At the same
amplitude Rp is 127 kohm at slow_cold and 6.9 kohm at fast_hot. In the
fixed-code sweeps the rf amplitude at the best code was 0.63 V at slow_cold
against 0.57 V at tt.

2. Design failures
==================

Sense level below the comparator's range
  The first detector (2 um by 0.13 um diode, 250 kohm bleed, 190 fF hold)
  gave vsense of 0.12 V at the tuned code, below the 0.2 V that the
  comparator's input pair is built for. The bleed's 1 uA was far above what a
  small diode passes at 80 mV of drop. The diode is now 4 um by 0.3 um, the
  bleed 1 Mohm and the hold 49 fF, which gives 0.24 V at tt with the same
  50 ns time constant.

Ripple on the sense output
  The detector's output carried 36 mV of ripple at 915 MHz, against a
  code-to-code step of 1 to 7 mV, so the held and the live level depended on
  the RF phase at each switch edge. A 100 kohm rhigh and 100 fF cap_cmim
  filter now follows the detector, and the ripple at vsense is 0.25 mV.

Bank quality factor at code 0
  The first bank had Q 42 at code 0. The RF swing on each off drain coupled
  through the wide switch's overlap capacitance into the gate driver's
  on-resistance and dissipated there. The driver's second inverter is now a
  4 um long device, so each gate floats at RF, and Q at code 0 is 84 in the
  bank's own AC run.

Tuned code at the edge of the bank's margin
  With a 150 nH coil the tuned code at tt was 12, which left exactly 12 LSB
  below it and less at the wcs MIM corner. The coil is now 140 nH and the
  tuned code 15.

Numerical damping of the match
  The first system runs used Gear integration with a 50 ps step, which the
  kit's models need to avoid "timestep too small". A rectifier run at the
  tuned code gave 2.02 uA with it, against 2.26 uA with a 10 ps step (Gear
  or trapezoidal alike), because Gear damps the resonant match. With the
  d_cosim instance present ngspice lowers trtol from 7 to 1, which tightens
  the step control of the system bench. Raising it back with xtrtol=7
  halved the CPU time of the tt system run but gave 0.80 uA against 1.59 uA,
  so the default is kept. The rectifier and sense benches then used 20 ps,
  and have since moved to the trapezoidal rule at held steps (CI time on
  two cores, below).

Reset missed at time zero under d_cosim
  A rst_n that was low from time zero never reached the logic as an edge,
  so every register stayed unknown until the first brown-out. The d_cosim
  wrapper now starts its held inputs unknown and pulses its reset for 1 ps
  just after time zero.

Unknown test result from Icarus
  Icarus 13 returns 1 from $isunknown on a concatenation even when every bit
  is known, which gave false unknown outputs in the reset test. The test now
  compares a reduction XOR with x or z.

UVLO output at low storage voltage
  Below about 0.45 V the first stage's pMOS mirror could not carry the tail,
  and the output read released. The mirror diode moved to the vref side and
  the mirror was widened. At fast_hot, between 0.1 V and 0.2 V, the lockout
  sink's own gating could hold the released state, so the first output
  inverter has a stacked, weak nMOS that leans to lockout.

UVLO bias mirror at fast_hot
  A short diode mirror ran at twice the pin current from DIBL and took the
  draw to 100 nA. Long, narrow devices (0.5 um by 8 um and 16 um) fixed it,
  and a minimum-length sink that released 2 of 30 samples at 0.47 V was
  removed.

UVLO release on the 1 us ramp
  With 7 to 10 nA of bias the release came 0.23 to 0.28 us after the 0.90 V
  crossing. A 100 fF cap_cmim from vstore into the bias node adds C dV/dt
  during the ramp, which brought the release to 0.165 us at fast_hot.

UVLO divider lag from its substrate capacitance
  The rhigh units carry 1.3 pF to substrate, so the divider compensated by
  C R alone left the tap 0.13 V low on a 1 V/us ramp. The middle and top
  compensation capacitors are 33% and 93% larger to supply that charge.
  Tying the resistors' bulk to vstore cancelled the lag as well, but it gave
  timestep failures in the resistor model.

UVLO mismatch runs ending in NaN
  About one mismatch run in fifty ended in "timestep too small" at the
  release edge under trapezoidal or second-order Gear. The uvlo benches use
  first-order Gear with the step held to 0.25 us.

Operating point released at 0.8 V
  The system bench first started vstore at 0.8 V, inside the hysteresis
  band of samples whose fall threshold lies near 0.79 V, so the operating
  point could settle released. It now starts at 0.75 V.

Climb misled by a node that is still settling
  In the full sign-off run the climb froze after two trials at every
  corner, at code 16 at tt (1.59 uA, one code above the 2.02 uA peak of the
  fixed-code sweep) and at code 15 at slow_cold (0.54 uA, where the sweep
  peaks at code 13 with 1.41 uA). A traced tt and slow_cold run shows two
  causes. The hold capacitor starts the search at its power-up level (49 mV
  at tt, 343 mV at slow_cold) and shares its charge with vsense when the
  start level is tracked, so vsense is 30 to 45 mV away from its level for
  longer than the 100 ns of tracking, and the held start level is wrong by
  tens of millivolts. Each code change that turns a large arm off leaves its
  drain at 0 V, and the drain then self-biases through the switch's own
  clamp over microseconds, which moves the node's capacitance by about an
  LSB long after the two clocks of settling. The fix needs the off drains
  pinned to a DC level while the search runs (a pull-up enabled with
  sense_en, which adds a port to the bank) and a hold path that does not
  disturb vsense (a longer or repeated start track, or a smaller hold
  capacitor). Both change the architecture and are left for its review. The
  rows that this costs stand in signoff/pending.

Compare error over its budget
  The track-and-hold and StrongARM meet their decision time (16 ns at
  slow_cold, 0.78 V and 0.2 V input), resolve a tie to "not better" and draw
  1.5 nA at tt once frozen. Their input-referred error is not met. Thirty
  mismatch samples of the compare bench at tt and 0.4 V gave a mean of
  +0.68 mV and a sigma of 2.30 mV, so the error is 7.6 mV at 3 sigma against
  1.5 mV, and the tie read "better" in 11 of 30 samples. Runs with one group's
  mismatch at a time put 1.1 mV sigma in the input pair, 0.9 mV in the latch
  and 0.55 mV in the boost capacitors. Meeting the budget needs offset
  storage ahead of the latch or the larger code step of a doubler replica,
  both architecture changes. About 3 to 5% of the compare bench's mismatch
  runs stop with "timestep too small" at a strobe edge, and no root cause was
  found.

Compare first-cut failures
  A floating StrongARM tail crept up for microseconds after each decision and
  pulled the held gate by 30 mV, so the tail is precharged. At 0.2 V input,
  0.78 V and slow_cold the large pair's sampled gates drooped and decisions
  took 70 to 80 ns, which boost capacitors on the sampled nodes cut to 16 ns.
  The SR latch loaded x and y according to its stored state and moved the
  trip point by 1 mV, so inverters now isolate it. The live switch reclosed
  before the latch reset and put decision charge on vsense, so it is gated
  by a NOR with the latch clock. An nMOS dummy on the hold node leaked 86 pA
  through its gate oxide at fast_hot and was removed. A wider held-side input
  device moved the trip the wrong way, so the tie skew was a 0.2% larger
  boost capacitor on the hold side, until the trim's one-code skew replaced
  it (section 3, compare offset trim).

Off-drain hold through rhigh
  The off-drain hold was first drawn as an rhigh resistor from each drain to
  its arm's complementary gate signal, 12 Mohm on the unit arm and scaled
  down by the weight. The kit's rhigh model places 45 aF of substrate
  capacitance per um of length at each terminal, so the unit arm's drain
  gained about 80 fF, the LSB fell to 1.8 fF and the tuned code to 6 (bank
  bench, tt). The hold is now a minimum diode-connected pMOS from the
  complementary gate signal to the drain. It pulls an arm that turns off up
  within nanoseconds and then clamps the drain's RF trough near
  vstore less the pMOS threshold, so only leakage flows in it once settled, and it draws
  nothing while the arm is on.

Off-arm Q set by the gate drivers
  With the drains held near vstore, the weak 4 um long second inverter let
  each off gate swing by about a tenth of its drain through the overlap
  capacitance, and its resistance took the off arms' Q to 40 to 78 at
  slow_cold. A 4 um by 0.13 um test driver on the unit arm raised its Q from
  53 to 1960. The second inverters are now short, with the nMOS scaled with
  the arm (1 um to 8 um), and the lowest off-arm Q is 276 at slow_cold (bank
  bench, schematic).

Start-up rail from an unloaded Dickson chain
  An unloaded three-stage Dickson chain with 2 fF pump capacitors and
  0.3 um diodes was added to drive the MSB's gate above vstore below the
  release. In a traced quasi-static run at slow_cold with vstore held at
  0.4 V its first stage store was still at 0 V after 0.6 us, because diodes
  that small pass only picoamperes at the 0.3 V swing of their pump nodes,
  and diodes large enough would load rf with tens of femtofarads. Shorting
  the chain's pump nodes to vss after the release also took the node's Q at
  code 31 from 246 to 141 at tt. The chain was removed (see the start-up
  record in section 3).

Start-up current read with the wrong sign
  The first start-up measurement printed the current into the bench source
  with its sign reversed, so a charging front end read negative. It was
  found while the known-answer cases were written, and those cases, with a
  stand-in that charges the node, now check the sign.

Rectifier layout, generator and rule faults
  Leaving off the diode's bottom gate contact made the kit's generator place
  the substrate ring's pSD too close to the gate at that end (pSD.j in 12
  places), so the generator's default is kept and the source pair leaves
  through metal3 over the device. Via stacks drawn as bare 0.62 um squares
  left 0.01 um of metal past the cuts and broke the endcap rules, so each
  pad is 0.72 um around the cut field. A metal2 tie from drain to gate bar
  sat 0.14 um from the gate via pads (M2.b) and is now metal1 only.

Rectifier layout, load on rf
  The first drawn rectifier loaded rf with 104.7 fF against the schematic's
  60.8 fF, from the pump plates' substrate capacitance, a 104 um metal5 rf
  rail and metal2 source and drain strips that coupled each pump node to its
  stage outputs. The three pump bottom plates now share one metal5 plate and
  the diode contacts stay in metal1, which brings it to 89 to 90 fF
  (rectifier bench, extracted). The 28 fF that remain over the schematic
  moved the bank's tuned code from 16 to 5, so the coil was lowered from
  136 nH to 118 nH and the bank's unit raised from 1.5 um to 1.6 um, which
  restores the 12 LSB margins at every corner. The one-stage replica adds
  about 5 fF more, and the coil is now 116 nH. Turning the pump capacitors
  over, with their bottom plates on the pump nodes, would take most of that
  capacitance off rf and let the coil rise again. It is not drawn yet.

Rectifier match bench settling
  The first settling check compared the last window with the one before it,
  which started at 0.38 us and was still 1.7% low at slow_cold although the
  last window itself had settled to 0.01%. The check now compares the two
  halves of the last window.

Rectifier match bench options lost on a reset
  Each run of the shunt search starts with a reset, which drops options
  set by the control language's option command, so every run had used
  ngspice's defaults (trapezoidal, reltol 1e-3, trtol 7) in place of the
  stated Gear at 1e-4. The deck's initial levels did not apply either,
  because under uic they reach the MIM capacitors' inner plates only
  through an operating point, so every run started from zero. The options
  are now a netlist line and the runs start from an operating point. At
  the tuned shunt at tt the trapezoidal rule at a 30 ps step reads 0.4%
  above a 10 ps run, and Gear at 20 ps 1.6% below it, because Gear damps
  the match, so the bench now runs the trapezoidal rule at 30 ps with
  0.2 us of settling. The drawn rectifier then delivers 2.272 uA at tt,
  1.496 uA at slow_cold and 3.208 uA at fast_hot (signoff sim of the
  rectifier's configuration, extracted), against 2.265, 1.487 and
  3.203 uA before.

Bank layout, drain load
  The first drawn bank placed each off-drain clamp in the driver row, about
  12 um of metal below its switch, and contacted the switch fingers over
  their full width. Code 0 came to 227.4 fF at tt and the tuned code to 11.6
  (bank bench, extracted bank). The clamps now sit over the drain bars under
  the bottom dummy row, with code_kb brought up on metal4, and the switch
  contacts cover half of each finger, which halves the metal1 sidewall
  between drain and source strips. Code 0 is now 222.5 fF at tt and the
  tuned code 12.6.

Bank layout, plate order and rule faults
  The schematic listed each arm's drain first, which LVS reads as the top
  plate, while the drawing puts the top plates on rf and the metal5 bottom
  plates on the drains, so that their substrate capacitance stays off rf.
  The schematic now lists rf first. Pads of 0.3 um missed the metal area
  rules (M1.d to M4.d) and the clamps' well tie missed NW.e at its end, so
  those pads are larger and the tie is set back.

Isolated p-well for the rectifier
  A hand edit of the extracted netlist with each diode's bulk on its source
  gave 2.92 uA against 2.70 uA at tt (+8%), but moved the tuned shunt from
  64.6 fF to 52.8 fF, about 12 fF more on rf, and Magic's IHP extraction
  leaves out the wells' own junctions, so a drawn isolated version would not
  simulate cleanly. The bulks stay on vss and the 8% is the recorded loss.

Sense filter sized against an ideal load
  The replica's ripple filter was first sized against an ideal capacitor at
  vsense. The compare block's sampling capacitors sit behind its track
  switches and filter little at 915 MHz, so the ripple read 0.34 to 0.37 mV
  with the real block against 0.08 mV with an ideal 355 fF. One RC section
  also cannot meet the ripple and the 60 ns fall together, because its
  resistance sits in front of the compare's 350 fF in the discharge path.
  The filter is now two 2 ns sections ending in the block's own 100 fF.

Sense bleed in rhigh
  rhigh moves by about a factor of two between slow_cold and fast_hot (sheet
  and temperature together), so the fall time at slow_cold and the ripple at
  fast_hot could not both hold. The bleed and filter are rppd.

Sense load change at fast_hot
  With two equal 4 um diodes the replica's load on rf changed by 0.30 LSB
  between enabled and disabled at fast_hot and 0.6 V, mostly from the
  rectifying diode's channel charge while it conducts. That diode is now
  2.5 um, with a 5 um clamp and a 0.49 pF pump to keep the level, and the
  change is 0.27 LSB at that point.

Sense fall read through the diodes' recovery
  A fall time read from the 50 mV step gave an apparent 90 ns against about
  50 ns for the bleed alone, because the diodes stay partly on and recover
  during the fall. The time constant is now read from a step to 40% of the
  amplitude, which keeps both diodes off between 85% and 50% of the start
  level. The settling row still uses the 50 mV step.

Clock gate on a fast storage ramp
  The idle bench ramps vstore from 0 V to 1.0 V in 1 us, and its CI run at
  tt counted two clk_g rises while uvlo_ok was low. Both came between 0.2 V
  and 0.33 V on vstore. There every pull-up on clk_g is subthreshold and
  lagged the ramp, and the 1.0 V bench clock, through the channel of the
  clk transistor next to the output, kicked clk_g across half of vstore on
  each edge. uvlo_ok itself sat at about a third of vstore there, but tying
  it to vss did not remove the rises. uvlo_ok now drives the transistor next
  to clk_g and clk the one next to vss, and a 10 fF cap_cmim from vstore
  presets clk_g on a ramp, as the UVLO's own preset capacitors do. A
  scratch deck of the UVLO and the clock gate alone on the same ramp, not
  kept in the project, counted no rise at tt, slow_cold and fast_hot, and
  the idle bench (signoff sim, tt) then printed 0 rises and 57.9 nA. The
  10 fF costs about 0.1 uA while the search runs and nothing once frozen.

System window short by picoseconds
  A slow_cold run with the coil at 1.1 froze at 6.22 us and then printed
  no current, because the breakpoint on run had stopped the transient
  24 ps before the interpolated freeze, so the last 200 RF cycles began
  24 ps before the 0.5 us of settling that the measurement requires. The
  run now goes on 1 ns longer, which keeps the window after the settling
  time with no effect on the average.

Compare bench options lost on a reset
  The compare bench's trip search reruns its first trial after a reset,
  and its first trip points lay up to 1.5 mV away from the decisions of
  the first pass (-0.06 mV at tt and 0.4 V, where the first pass read a tie
  as not better). The integration method and tolerances had been set with
  the control language's option command, which a reset drops, so the
  passes after the first ran without them. They are now .option lines in
  the netlist, and the trip point at tt and 0.4 V reads +0.31 mV.

Compare trip at fast_hot and low vsense
  At fast_hot (1.3 V) with vsense at 0.2 V the trip point lies 1.3 mV above
  a tie in the first trial after the start track and higher in the next,
  so a step of +1.45 mV reads not better; at 0.4 V and 0.6 V it lies 0.81
  and 0.44 mV above. The tie skew is the hold side's larger boost capacitor,
  whose lift grows with vstore, and between tracks the held side creeps up
  against the live side at 70 C. Attempt 1 halved the skew (hold-side boost
  capacitor 6.405 um wide instead of 6.41 um): the trip at 0.2 V fell only
  to 1.06 mV and a tie then read better at 0.6 V, so the change was not
  kept. With the offset trim built and the bench's held side at the logic's
  ages (compare bench held ages, below) the step reads better there, with
  the trip point 0.69 mV above a tie (section 3, compare offset trim).

Track switch at 0.78 V
  One clock of tracking a 3 mV step leaves the held side 1.25 mV short at
  slow_cold (0.78 V) with vsense at 0.4 V and 0.33 mV short at 0.6 V,
  against 0.3 mV, while at 0.2 V it tracks within 0.01 mV. In the middle of
  the range both halves of the transmission gate are in deep subthreshold
  at 0.78 V, as R26 foresaw. Three attempts on the schematic block, with
  no mismatch (the first two with signoff sim at the three corners and
  levels, the third in ngspice on copies of the bench's slow_cold deck):

  1. Both switches and their dummies three times as wide: 0.43 mV at 0.4 V
     and 0.34 mV at 0.6 V, and the off switches' leakage at fast_hot moved
     the trip point at 0.2 V to 3.3 mV. Not kept.
  2. Switches 1 um long, where the threshold is lower, at the same W/L:
     0.45 mV at 0.4 V and 0.06 mV at 0.6 V, but the larger channel charge
     made a tie read better at 0.6 V at tt and fast_hot. Not kept.
  3. The track held for two clocks instead of one, with the block
     unchanged: 0.27 mV at 0.4 V and 0.05 mV at 0.6 V (three clocks: 0.04
     and -0.03 mV), so the error is the switch's settling. In the logic
     this is a five-clock trial, 25% more search time on every system run,
     which the CI time limit does not hold now (README, section 4).

  The fourth attempt is in the block: one nMOS of 1 um by 0.13 um a side,
  whose gate rests at vsense and is lifted by about 0.75 vstore through a
  24 fF kick capacitor while the side tracks. compare_track read -0.033 to
  +0.168 mV at the nine points and the 30-sample error 1.124 mV, with 84
  devices as before (signoff sim, schematic block). On the way a charged
  bootstrap capacitor took 2.6 fC from vsense (ties read better), kicks
  from vstore closed the switches while the pair's gates were low (0.9 mV
  at slow_cold), and without a 5 fF gate-to-tail capacitor, start
  switches on lock and a park reset each strobe the resting gate drifted
  off vsense. In two of three park-gate input orders some mismatch runs
  stopped on "timestep too small"; the order drawn gave none in 90.

Code map read low at the default time-step tolerance
  The code map bench holds the code with sources and has no d_cosim
  instance, so ngspice kept its default trtol of 7, while in the system
  bench it lowers trtol to 1 for the XSPICE devices. At tt with the coil at
  nominal the code map then gave 1.756 uA at code 14 and its peak at code
  12 (1.809 uA), against 1.954 uA at code 14 in the system bench. With
  trtol=1 in the code map the same code gives 1.951 uA, and codes 13 and 12
  give 1.918 and 1.842 uA (signoff sim, tt, extracted rectifier and bank),
  so the default tolerance read about 10% low and moved the peak by two
  codes. At trtol=0.5 code 14 gives 1.965 uA, 0.7% above trtol=1, so 1 is
  close to converged. The code map now sets trtol=1. The code map figures at slow_cold
  in section 3 were made at trtol 7 and read low in the same way. The
  rectifier's own bench (rectifier_match) runs at the default too; its row
  is met at 1.49 uA, so it errs low. At trtol 1 it gave 1.487 uA at
  slow_cold (signoff sim, extracted rectifier), the same figure, so it keeps
  the default and its shorter runs, which CI runs six times.

Compare bench edges and steps
  The first version of the bench timed the decision on its first trial
  after the start track. At slow_cold the output came out of the
  operating point already high, so that trial had no rising edge and the
  run gave no figures. A step of -1.5 mV now comes first and leaves the
  output low, and the rise and the fall are timed on the next two trials.
  At fast_hot and 1.3 V the runs at 0.4 V and 0.6 V stopped with "timestep
  too small" at a strobe edge with a 0.5 ns print step and a 1 ns limit;
  with 1 ns and 2 ns, as the bench's earlier staircase version used, they
  run.

Code map run folders not found
  tools/codemap.tcl looked for folders named corner, coil, then code, but
  signoff writes the code first and as 12.0 (tt_code_12.0_coil_1.0), so
  make codemap would have run every code and then stopped without a
  table. It now matches the parts of the name in any order, with cases for
  both orders, another corner and a missing run.

Trim search sampling both sides at one edge
  The first trim search sampled the held side and the live side on the same
  clock edge, track falling as strobe rose, and decided each bit on that
  strobe. The two switches then open within a gate delay of each other,
  and the charge that each puts on vsense can still reach the other side,
  which is the likely reason that the search calibrated an offset that the
  trials never see (the coupling itself was not traced). At fast_hot with
  vsense at 0.4 V it ended at code 14, where the first trial's trip point
  lay 1.19 mV below a tie, about two codes off (signoff sim, schematic
  block). The search now samples the held side one clock before each trim
  strobe, as the trials do, and takes three clocks a bit: code 16 there,
  with the trip point 0.56 mV above a tie. The five bits add 15 clocks in
  place of the plan's ten.

Current-steering trim
  A trim that steered binary-weighted input devices (0.23 um to 3.68 um,
  1 um long, switched in their sources) between the two sides was tried
  before the gate-capacitor trim. Its gates load live and held with a
  capacitance that depends on the code, and the tracking error after one
  clock at tt rose from 0.09 mV to 0.75 to 0.89 mV (signoff sim at codes 0,
  16 and 31, schematic block). It was not kept.

Compare bench held ages
  The compare bench compared every trial against the level held at the end
  of the start track, so the held side was 0.4 to 1.6 us old at the strobes,
  while in the logic it is 200 ns old after an accepted code and 600 ns old
  in the one trial that follows a rejected code. At fast_hot (1.3 V, 70 C)
  the held side drifts against the live side between tracks (it rose
  0.36 mV in 400 ns at 0.4 V in a plain ngspice run of the bench's fast_hot
  deck, after a 14.8 mV pedestal), so with the trim a step of +1.48 mV read not better at
  0.2 V (held 800 ns old) and a tie read better at 0.6 V (held 1.6 us old),
  while the first trial's trip points were 1.06 and 0.31 mV. The bench now
  tracks the accepted code of trial 2 for one clock, judges its down step
  and its tie against that level, and strobes at the logic's ages. Every
  decision then reads right at every corner and level (section 3).

Climb short of a small step after the trim
  The search testbench's plant now has a comparator offset and the trim
  (500 uV a code, the skew one code), so after the search the plant's trip
  point lies up to 500 uV above a tie. In the case of start code 19 with
  the peak at 31 and an offset of -7249 uV, the plant's step from code 19
  to 20 is 311 uV, under that trip point, so the climb stops at code 19
  after two trials. The testbench prints it as a listed miss, which does
  not fail make test. Such a step is also under the compare error limit of
  1.5 mV, which the code map sets for the circuit.

CI time with the trim
  The trim search adds 1.3 us to each of the 13 system runs, and the
  clean-clone CI runs of the trim's commits passed the CI's 120 minutes (the
  last landed commit took 5323 s). In the system bench the coil sets the
  step: at reltol 1e-4, with the trtol of 1 that ngspice takes for XSPICE
  devices, the error allowed on its flux gives about 17 ps. A plain ngspice
  run of the tt deck to 1.2 us took 72,055 accepted and 26,304 rejected
  steps, 292,781 Newton iterations and 18 minutes of CPU, four fifths of it
  in loading the devices. Tried on the same run, with the rf amplitude read
  over its last 0.1 us:

  - xtrtol=7 (ngspice's own trtol for XSPICE devices) with a 20 ps and a
    10 ps step limit: both stopped with "timestep too small" at a
    dac_bridge output, at 0.10 us and 0.50 us.
  - Gear at reltol 2e-4: 18% fewer iterations, the rf amplitude 0.36% lower
    than at 1e-4.
  - Trapezoidal at reltol 1e-4: 29% fewer iterations, the rf amplitude
    0.33% higher than Gear's. Gear's error halves with its tolerance, so
    its converged amplitude lies 0.36% above its figure at 1e-4, within
    0.05% of the trapezoidal one: Gear damped the match.
  - KLU in place of the default solver, on a run to 0.4 us: the same steps
    and iterations and the same figures to four digits, the factor time
    halved, 5% less CPU in all.

  The system bench now integrates with the trapezoidal rule and factors
  with KLU. Full system runs at trapezoidal
  (signoff sim, section 3) froze at the same codes and trim codes as with
  Gear and took 30% less CPU at tt and 15% less at fast_hot, and their
  delivered currents read 1.9% to 2.3% higher. The other benches keep Gear,
  because their steps are held by a fixed step limit. make test also runs
  thirteen sign-off jobs at a time in place of twelve, so that the
  thirteenth system run (the -10 dBm one) no longer waits for the first to
  end, and the other benches start only as system runs end.

CI time with the model bench
  The commit with the trim and the trapezoidal rule ran past CI's 120
  minutes, and the model bench adds six front-end transients of about
  9.5 CPU-minutes each. A CPU census of an earlier clean-clone CI run
  (ngspice's CPU time per run, read every 20 s) gave 663 CPU-minutes to the
  13 system runs and about 250 to every other bench together (compare 68,
  sense_step 66, sense 57, bank_step 33, rectifier_match 11, idle 6, uvlo
  7 or more). The system bench's tolerance was therefore tried again, on
  whole signoff sim runs at tt with the coil at nominal (extracted rectifier
  and bank, schematic sense, compare and UVLO), each on one
  thread with five runs sharing the machine:

  .. list-table::
     :header-rows: 1

     * - Setting
       - CPU
       - Delivered
       - Frozen code, trials, trim code
     * - reltol 1e-4
       - 2480 s
       - 2.001 uA
       - 14, 4, 16
     * - reltol 1e-4, 20 ps step limit
       - 2326 s
       - 1.988 uA
       - 14, 4, 16
     * - reltol 2e-4
       - 1988 s
       - 2.013 uA
       - 14, 4, 16
     * - reltol 1e-4, xtrtol 2
       - 2003 s
       - 2.013 uA
       - 14, 4, 16
     * - reltol 4e-4
       - 1529 s
       - 2.025 uA
       - 14, 4, 16
     * - reltol 1e-3
       - 988 s
       - 2.019 uA
       - 13, 5, 16

  At 1e-3 a decision near the peak changed, so that tolerance is too loose.
  Each doubling from 1e-4 reads the current about 0.6% higher, and a 20 ps
  step limit reads it 0.6% lower, so at 4e-4 the delivered figures read
  about 2% above a converged run. On the first 0.8 us of the deck (plain
  ngspice at slow_cold, signoff sim at fast_hot) the CPU was:

  .. list-table::
     :header-rows: 1

     * - Corner
       - reltol 1e-4
       - reltol 2e-4
       - reltol 4e-4
     * - tt
       - 357 s (45,849 steps)
       -
       - 241 s (28,401 steps)
     * - fast_hot
       - 333 s
       -
       - 199 s
     * - slow_cold
       - 390 s (46,373 steps)
       - 284 s (37,515 steps)
       - stopped unfinished after 889 s

  The whole slow_cold runs at 4e-4 (coil 1.0 and 1.1) were still running
  after 3900 s, against 2934 s for the coil 1.0 run at 1e-4 in CI, and were
  stopped. The system bench therefore runs at 4e-4 at tt and fast_hot and at
  2e-4 at slow_cold, chosen in its control section by the temperature.

  The clean-clone CI run of commit ac565d1 (empty HOME, 8 cores, nothing
  else running) passed in 5235 s. Its 13 system runs took 376 CPU-minutes
  (663 at 1e-4), from 17.9 at fast_hot with the coil at nominal to 51.6 at
  slow_cold with the coil at 1.1, and the model bench's six transients took
  50.5. Every run at nominal coil, the three mismatch samples, the -10 dBm
  run and the slow_cold runs froze at the codes and trim codes of the CI
  run at 1e-4. Three detuned runs froze one code off their earlier code: tt with
  the coil at 0.9 at code 22 after 7 trials (23 before), tt at 1.1 at code
  6 after 12 trials with trim code 17 (7 and 16 before), and fast_hot at 0.9
  at code 25 after 10 trials (26 before). Each delivered 0.3% to 1.3% more
  than before (1.595, 2.340 and 2.520 uA), so the codes next to these peaks
  are near ties.

CI time on two cores
  A machine of this kind may have two cores, and CI must end within 120
  minutes there, so ``make test`` is budgeted at 200 CPU-minutes. Every
  deck now ends by printing its own ngspice CPU time through
  ``tools/ngspice_cpu.tcl``, which reads it from /proc, because on this
  build ngspice's "Total analysis time" is wall-clock time: a small deck
  reported 8.2 s of analysis against 2.9 s of CPU with sixteen other
  processes on the machine. ``make census`` (tools/census.tcl, with its
  known-answer cases in tests/census_tests.tcl) sums that CPU by bench
  over every run folder of the last sign-off, and ``make test`` prints it
  after the sign-off.

  A system run spends 87% of its analysis loading devices (plain ngspice,
  tt deck, first 0.4 us, 1360 equations), about 1.5 ms a Newton
  iteration. The compact-model instances are 216 PSP transistors (108 in
  the compare block, 60 in the extracted bank, 21 in the UVLO, 12 in the
  extracted rectifier, 7 in the sense detector, 8 in the clock gate and
  the bench's bias) and 81 rhigh segments. With the segments replaced by
  plain resistors, for the measurement only, the same 0.4 us took 50.7 s
  of CPU against 47.2 s, within the spread of a shared machine, so the
  divider's segment count is not where the time goes.

  The system bench's step was the lever. At a trtol of 1, which ngspice
  takes when XSPICE devices are present, the truncation error rejected
  about a quarter of the steps. ``option xtrtol=7`` keeps ngspice's own 7,
  and the step limit then sets the step, but the trapezoidal rule at a
  fixed step h evaluates the match at (2/h) tan(omega h/2) in place of
  omega, 0.69% high at 50 ps, which is about one bank code. With the
  landed 50 ps limit the tt run froze at code 13 after 5 trials (2.022 uA),
  where the reference froze at code 14, and the code map puts code 13 at
  1.7% under code 14, so that limit was not used. At 40 ps (0.44%) every
  run below kept the reference's code, trials and trim code. The runs are
  plain ngspice on signoff sim's run folders, one thread each, with about
  ten runs sharing the eight cores. The reference is the landed deck at
  reltol 1e-4 and trtol 1 with its 0.5 us of settling.

  .. list-table::
     :header-rows: 1

     * - Run
       - Delivered
       - Code, trials, trim code
       - Simulated
       - CPU
     * - tt, reference
       - 2.001 uA
       - 14, 4, 16
       - 4.64 us
       - 1351 s
     * - tt, xtrtol 7, 50 ps, 0.5 us settling
       - 2.022 uA
       - 13, 5, 16
       - 5.04 us
       - 541 s
     * - tt, xtrtol 7, 40 ps, 0.5 us settling
       - 2.015 uA
       - 14, 4, 16
       - 4.64 us
       - 573 s
     * - tt, xtrtol 7, 40 ps, 0.35 us settling
       - 2.008 uA
       - 14, 4, 16
       - 4.49 us
       - 580 s
     * - tt, trtol 1, 40 ps, 0.35 us settling, one stop for the freeze
       - 2.008 uA
       - 14, 4, 16
       - 4.49 us
       - 697 s
     * - slow_cold, reference
       - 1.221 uA
       - 12, 6, 16
       - 5.44 us
       - 1619 s
     * - slow_cold, xtrtol 7, 50 ps, 0.5 us settling
       - 1.244 uA
       - 12, 6, 17
       - 5.44 us
       - 584 s
     * - slow_cold, xtrtol 7, 40 ps, 0.35 us settling
       - 1.225 uA
       - 12, 6, 16
       - 5.29 us
       - 657 s
     * - slow_cold, coil 1.1, xtrtol 7, 40 ps, 0.35 us settling
       - 1.610 uA
       - 5, 13, 16
       - 8.10 us
       - 1003 s
     * - fast_hot, xtrtol 7, 40 ps, 0.35 us settling
       - 2.819 uA
       - 16, 2, 16
       - 3.68 us
       - 494 s

  The delivered current reads 0.34% above the reference at tt and 0.33% at
  slow_cold, inside the 2% allowed. The settling after the freeze was cut
  from 0.5 us to 0.35 us, where the earlier runs read the current 0.3%
  under its value at 0.5 us (section 3, system runs with trapezoidal
  integration); the tt runs above read 0.37% less with it. The step is
  now about 40 ps everywhere (25,100 accepted steps a microsecond at tt,
  21 rejected in the whole run), and the bench costs 2.1 to 2.2
  CPU-minutes per simulated microsecond at every corner in these runs,
  against 4.7 for the tt run in the CI run of commit ac565d1.

  Two attempts failed on the way. A single stop for the freeze, armed with
  both conditions (time above 0.5 us and run low) so that the resume at
  0.5 us goes, ended every corner on "timestep too small" at a dac_bridge
  output at 1.909 us, with xtrtol 7 and 3 alike and with minbreak set to
  10 ps (at trtol 1 the same stop passed), while every run that resumed
  at 0.5 us passed that point, so the bench keeps its two stops. At
  slow_cold a reltol of 4e-4 from the start sent the operating point,
  which needs ngspice's transient fallback there, into minutes of singular
  matrices, so that corner runs at 2e-4.
  A 45 ps limit (0.56%) also kept code 14 at tt, with 11% fewer steps and
  6% less CPU (544 s), too little for the larger warp, and the reltol
  loosened to 4e-4 at the 0.5 us stop at slow_cold left every figure
  unchanged to the last digit, so neither was kept.

  The other benches were cut the same way, each against a run of its
  landed deck at every corner and point that CI runs (signoff sim, one
  thread, the machine shared), with every figure that a row reads within
  2% of it, or within 5% of the limit where the figure is near zero, and
  every verdict unchanged.

  - sense: the trapezoidal rule at a held 250 ps step (trtol 100, so that
    the error control leaves the step alone) in place of Gear at 50 ps,
    and windows of 100 RF cycles at 1 us and 11 us, so the run ends at
    11.11 us. The level moved by +0.15%, -0.06% and +0.40% at tt,
    slow_cold and fast_hot and the drift by under 1.3 uV. With the
    default trtol and a 100 ps limit the step varied and the drift read
    0.053 mV against 0.001 mV. 615, 589 and 654 s became 150, 144 and
    150 s.
  - sense_step: one detector and one compare block in place of two
    copies, with the antenna's DC path rerun for 0.25 us after the main
    run (the two copies had differed by -0.0758 mV at 0.2 us and
    -0.0759 mV at 1.4 us), the trapezoidal rule at a held 50 ps step in
    place of Gear at 20 ps, and shorter holds around the unchanged
    settling points. The largest change was the ripple at fast_hot and
    0.6 V (-0.67%). Gear at 40 ps read the ripple 3.6% low, and the
    trapezoidal rule at 80 ps stopped on "timestep too small". About
    540 s a run became about 120 s.
  - model, front-end transients: Gear at ngspice's own trtol with a 22 ps
    step limit, which the error control leaves alone (one to four
    rejected steps a run), in place of trtol 1 with a 50 ps limit (about
    43,000 accepted and 16,000 rejected steps, against 32,800). The
    delivered current moved by -1.15% to +0.12% (tt at -20 dBm the most),
    and about 300 s a transient became about 180 s. The current is still
    rising at 0.5 us, because the replica's hold charges with its bleed
    off and at -20 dBm the stores are still charging (the window's second
    half reads 6% above its first at tt), so the bench now prints that
    drift, and a shorter run or one started from settled levels moved the
    figure by more than 2% and was not used. KLU was not used there,
    because its gmin stepping prints a singular-matrix warning that the
    bench counts as an error.
  - bank_step: the trapezoidal rule at a 30 ps step with the final
    reading at 1 us after the step in place of Gear at 20 ps and 1.2 us.
    The error moved by at most 0.0037 LSB (fast_hot, -18 dBm) against a
    0.1 LSB limit. Its figure is small against the readings' own scatter
    (the 20-cycle readings jump by about 0.08 fF every 100 cycles after
    1 us, against a figure of about 0.09 fF), and steps of 40 ps and more
    moved it by up to 0.025 LSB. About 170 s a run became about 130 s.
  - rectifier_match: the options now survive the search's resets
    (section 2, rectifier match bench options lost on a reset), with the
    trapezoidal rule at 30 ps, 0.2 us of settling in the fine runs and
    50-cycle coarse runs. 110 to 166 s a corner became about 42 s.
  - compare: the trip search keeps its 0.125 mV grid over +-16 mV but
    starts at +0.25 mV and doubles until it brackets the trip point, then
    halves (2 to 7 passes, 2.95 on average, in place of 8). The trim
    codes, the trip step and the noise pass's track drive are altered in
    place, so a run resets twice in place of fifteen times, each reset
    reloading the circuit. The trim and trip passes run at a 20 ns step
    limit in place of 1 ns, the main sequence at 5 ns in place of 2 ns,
    and the operating point starts with gmin stepping (noopiter), because
    its plain Newton iteration always ended in NaN. Every decision, trim
    code and trip point was unchanged at every corner and level, the
    tracking error moved by at most 0.0063 mV, and the 30-sample
    compare_error read 1.269094 mV as before. A 10 ns main step moved the
    tracking error at slow_cold and 0.4 V by 0.021 mV, the trapezoidal
    rule by 0.017 mV, and a reltol of 2e-4 or a trtol of 14 moved the trip
    point at fast_hot and 0.6 V by one grid step, so none was used. The
    39 runs took 713 s against 1991 s for the landed deck, run two at a
    time side by side.

  The clean-clone ``.ci/run`` of commit de0a9a7 (empty HOME, CI=true, 8
  cores, nothing else running) passed, and printed 2236 s for its build
  and ``make test``, about 39 minutes with the package step. Its census
  (``make census``, whole in doc/census.txt) is below, in ngspice
  CPU-minutes with thirteen sign-off jobs sharing the eight cores, which
  reads each run 20% to 30% above the same deck run with fewer jobs than
  cores (749 s against 580 s for the tt system run). The column before is
  the earlier census (CI time with the model bench, above), with the
  system and model benches from the clean-clone run of commit ac565d1.

  .. list-table::
     :header-rows: 1

     * - Bench
       - Runs
       - Before
       - Now
       - Longest run now
     * - system
       - 13
       - 376
       - 203.7
       - 22.3 (slow_cold, coil 1.1)
     * - model
       - 15 (6 with a front-end transient)
       - 50.5
       - 23.2
       - 4.0
     * - compare
       - 39
       - 68
       - 13.2
       - 0.6
     * - bank_step
       - 6
       - 33
       - 13.1
       - 2.2
     * - sense_step
       - 4
       - 66
       - 9.1
       - 2.4
     * - uvlo
       - 93
       - 7 or more
       - 8.7
       - 0.2
     * - sense
       - 3
       - 57
       - 8.2
       - 2.8
     * - idle
       - 1
       - 6
       - 4.0
       - 4.0
     * - rectifier_match (the rectifier's configuration)
       - 3
       - 11
       - 2.5
       - 0.9
     * - rectifier, uvlo_ramp and both bank benches
       - 12
       - under 2
       - 1.0
       - 0.3
     * - all
       - 189
       - about 700
       - 286.8
       - 22.3

  The logic, the flow and the faults' nested runs start no ngspice. The
  system runs, each with its code, trials and trim code as in the CI run
  of commit ac565d1 (every one of the thirteen froze where it froze
  there), were:

  .. list-table::
     :header-rows: 1

     * - Corner, coil, power
       - Delivered
       - Code, trials, trim code
       - Simulated
       - Accepted steps
       - CPU
     * - tt, 1.0
       - 2.008 uA
       - 14, 4, 16
       - 4.49 us
       - 112,782
       - 749 s
     * - tt, 1.0, samples 1 to 3
       - 1.975 to 2.014 uA
       - 14, 4, 20 / 13 / 11
       - 4.49 us
       - 112,780 to 112,787
       - 730 to 750 s
     * - tt, 0.9
       - 1.574 uA
       - 22, 7, 16
       - 5.69 us
       - 143,050
       - 953 s
     * - tt, 1.1
       - 2.323 uA
       - 6, 12, 17
       - 7.69 us
       - 193,491
       - 1276 s
     * - tt, 1.0, -10 dBm
       - 17.29 uA
       - 12, 6, 16
       - 5.29 us
       - 132,949
       - 982 s
     * - slow_cold, 1.0
       - 1.225 uA
       - 12, 6, 16
       - 5.29 us
       - 133,009
       - 926 s
     * - slow_cold, 0.9
       - 0.751 uA
       - 20, 5, 16
       - 4.89 us
       - 122,917
       - 837 s
     * - slow_cold, 1.1
       - 1.610 uA
       - 5, 13, 16
       - 8.10 us
       - 203,644
       - 1335 s
     * - fast_hot, 1.0
       - 2.819 uA
       - 16, 2, 16
       - 3.68 us
       - 92,618
       - 643 s
     * - fast_hot, 0.9
       - 2.494 uA
       - 25, 10, 16
       - 6.89 us
       - 173,325
       - 1145 s
     * - fast_hot, 1.1
       - 3.003 uA
       - 8, 10, 16
       - 6.89 us
       - 173,319
       - 1164 s

  The CPU budget is not met. The thirteen system runs simulate 72.4 us in
  all at about 25,100 steps a microsecond, 2.8 CPU-minutes a microsecond
  under CI's sharing, so they alone take 204 of the 200 CPU-minutes, and
  seven of them run over 15 CPU-minutes. The step is held at 40 ps by the
  match's frequency warping, and about three Newton iterations a step are
  the least that ngspice takes, so what remains is the cost of an
  iteration, 1.5 to 1.9 ms for the 216 PSP instances, and the simulated
  time. Neither moved in this work: the fingers that the extraction
  splits (60 devices in the drawn bank against 30 in its schematic, 12
  against 6 in the rectifier) need redrawn blocks, and they cost about a
  tenth (the first 0.4 us of the tt deck with the schematic rectifier and
  bank took 52.9 s at 30,429 iterations, against 61.1 s at 31,878 with
  the extracted ones, plain ngspice at the bench's settings), the compare
  block's 108 transistors are its design, and the schedule (15 clocks of
  trim search, four clocks a trial) is the logic's. The compare block is
  the largest share: with it removed, for the measurement only (its
  output held low through 1 Mohm while the logic is still in reset), the
  same 0.4 us took 33.9 s against 62.2 s at the same 10,058 steps, so it
  takes about 46% of a system run's CPU, and its 34 buffer and latch gates
  are the first place to look in the next revision.

  A clean-clone ``.ci/run`` of the same commit restricted to two cores
  (taskset -c 0,1, so that ``make test`` ran two sign-off jobs) was
  started after the 8-core run. After 80 minutes it had finished 11
  of the 13 system runs, with 8191 s of ngspice CPU among them, and it
  was stopped after 81 minutes, with all 13 done and none of the other
  benches, for the session's last clean-clone run. Its runs took 0.77 to
  0.88 of the CPU that the 8-core census gives the same runs, where
  thirteen jobs shared eight cores, so the whole census would come to
  about 232 CPU-minutes on two cores and the run to about 120 minutes.
  That is an estimate, not a measurement.

  The startup bench is not in CI yet. Its deck holds nine levels of
  0.45 us after 0.8 us in one 4.4 us run at Gear and trtol 1, about an
  hour of CPU a configuration. It is planned as one run of about 1.25 us
  for each level where its net current is smallest, with the step held as
  in the system bench. At that bench's 2.1 to 2.8 CPU-minutes a
  microsecond (an estimate, not a run), two levels at each of its five
  configurations add about 30 CPU-minutes. The whole staircase stays a
  make target.

Model read high against the front end
  The model bench fitted one diode to the geometric mean of the six swept
  in place, with the stores at vdd/3 and 2 vdd/3 and a forward window from
  0.1 V to 0.3 V, and the model read the front end 19% to 78% high (clean-clone
  CI run of commit 5184284). Fitting each diode at its own source level
  alone changed little (2.611 against 2.633 uA at a fixed 529 mV at tt),
  because six diodes that carry one current act as one diode with the
  geometric-mean Is while their N agree. A front-end transient at tt,
  -18 dBm and code 14 (extracted rectifier and bank) showed three other
  causes:

  - The 10 um diode leaves weak inversion above a few microamps, so the
    0.1 V to 0.3 V window read the first diode's current at 0.36 V, where
    it conducts, three times high.
  - Each diode's drive is the pump capacitor's division against the diode
    and the plates (0.9575, 0.9258 and 0.9597 for diodes 1, 2 and 6 in
    the transient, 0.9566, 0.9254 and 0.9588 from the bench's AC run),
    which the model left out.
  - The running stores sit at 0.404 V and 0.720 V, not at vdd/3 and
    2 vdd/3.

  The bench now sweeps each diode in place at the stores' levels, fits each
  from 4 NVT below to 0.5 NVT above its own conduction peak at the model's
  best code, sweeps again at the levels that the model solves, and takes
  each diode's division from an AC run of the block. The model solves the
  chain stage by stage with each diode's own Is, N, Rsh and drive
  (fit::chain, with a tcltest case against a quadrature of the stage
  equations solved by bisection). In the clean-clone CI run of commit
  300858d (model bench, extracted rectifier and bank) the error became +2.95% at tt
  and -18 dBm, +9.55% at -20 dBm, +2.97% at slow_cold and -18 dBm, and
  +5.72% and +13.41% at fast_hot, and at slow_cold and -20 dBm the front
  end still delivers -17 nA against the model's 98 nA, so that point has
  no figure. The -20 dBm transients are still rising at the end of their
  window (by 18 to 28 nA between its halves), so there the transistors'
  figure reads low.

CI time with merged fingers
  The clean-clone run of commit de0a9a7 spent 286.8 CPU-minutes, so the
  cost of an iteration had to fall. Magic writes every finger of a drawn
  MOS as a device of its own (60 in the bank against 30 in its schematic,
  12 against 6 in the rectifier), and each is a PSP instance that every
  Newton iteration evaluates. The whole-circuit configuration now takes
  each drawn block's extraction from ``signoff extract`` of the block's own
  configuration with its fingers merged back by ``tools/merge_fingers.tcl``
  (build/merged, set as the cells' extracted netlists), which also drops
  the bank's 29 dummy capacitors shorted to one net. The blocks' own
  configurations keep Magic's netlist.

  The fingers are merged into one finger with m copies and the fingers'
  mean diffusion areas and perimeters. Merged into one device with ng
  fingers instead, the compact model counts the gate-side junction edge
  once a device, so the MSB switch's off drain read 14.8 fF against
  20.7 fF for its sixteen fingers, and the bank bench's tuned code at tt
  moved from 14.85 to 17.34. With m the drain reads 20.7347 fF and
  0.5342 nA of leakage, as the sixteen fingers do to five digits, the bank
  bench at tt gives every figure as before to its printed digits, and the
  first 0.4 us of the tt system deck (plain ngspice, 10,058 steps) reads
  the same rf peak and load current to seven digits in 41.4 s of CPU
  against 47.7 s. A copy made with m takes one mismatch draw, and the
  draws now come in another order, so the three mismatch samples of the
  system bench are new draws (trim codes 16, 11 and 17 against 20, 13 and
  11 before).

  Two more changes cut the simulated time and the cost of an iteration.

  - The start code is now 15, the bank bench's tuned code at tt with the
    coil at nominal (14.85), as the architecture puts it, in place of 16.
    The thirteen runs take 81 trials against 87.
  - The compare block drives its hold switch through one input inverter
    in place of three, and clocks its latch two gates after the live
    switch opens in place of four (100 transistors against 108). Over the
    39 compare runs every decision row is unchanged, the latch decides
    about 4% sooner, compare_track moves by at most 0.016 mV and
    compare_error reads 1.220 mV against 1.269 mV. The sense and
    sense_step figures are unchanged to their printed digits but the
    drift at fast_hot (0.0018 mV against 0.0013 mV, 0.5 mV allowed).

  Tolerances were tried too, on the same 0.4 us: vntol 1e-5, abstol 1e-11
  and both took 31,864, 31,001 and 30,679 iterations against 31,878 (3.17
  a step), and a CMOS inverter alone on a 915 MHz sine takes 3.38 a step
  at the same settings, so the iteration count is set by the devices'
  swing over a 40 ps step, not by the tolerances, and none was used.

  ``make test`` now runs one sign-off job a core, because thirteen jobs on
  eight cores read each run's CPU 20% to 30% above the same deck with
  fewer jobs than cores.

  The first CI run of these changes (commit 09006e3) lost one mismatch
  sample. With the compare's new draws, the operating point of the tt
  system run's second sample failed at reltol 4e-4 ("Transient op failed,
  timestep too small", with gmin and source stepping failing first), and
  noopiter, 50 gmin and source steps and an itl1 of 500 or 1000 all failed
  the same way, while 2e-4 and 1e-4 passed in 1.6 s. The first 0.4 us of
  the tt deck took 32,121 iterations at 2e-4 against 31,779 at 4e-4, with
  the load current 0.006% apart, so the system bench now runs at 2e-4 at
  every corner, as slow_cold already did.

  The model bench's front-end transients ran on Gear at a held 22 ps
  step. Against the same deck on the trapezoidal rule at reltol 1e-4 and
  trtol 1 (plain ngspice on the CI run's front-end decks, up to eight runs
  sharing the cores), the settings read:

  .. list-table::
     :header-rows: 1

     * - Corner, power
       - Reference
       - Gear, 22 ps (landed)
       - Trapezoidal, 40 ps
       - Trapezoidal, 30 ps
     * - tt, -18 dBm
       - 1.980 uA
       - 1.947 uA (-1.7%)
       - 2.002 uA (+1.1%)
       - 1.990 uA (+0.5%)
     * - tt, -20 dBm
       - 0.489 uA
       - 0.474 uA (-3.0%)
       - 0.509 uA (+4.1%)
       - 0.497 uA (+1.8%)
     * - slow_cold, -18 dBm
       - 1.200 uA
       - 1.168 uA (-2.7%)
       - 1.223 uA (+1.9%)
       - 1.210 uA (+0.8%)
     * - slow_cold, -20 dBm
       - -0.019 uA
       - -0.025 uA
       - -0.014 uA
       - -0.017 uA

  Gear's damping read the transistors low by more than the 2% allowed, and
  the 40 ps step read tt at -20 dBm high by as much, so the bench now runs
  the trapezoidal rule at reltol 2e-4 with a held 30 ps step, about 24,000
  steps a run against 32,800.

  The clean-clone ``.ci/run`` of commit 5184284 (empty HOME, CI=true, 8
  cores, nothing else running) passed and printed 1773 s for its build and
  ``make test``. Every system run froze at the same code as in the CI run
  of commit de0a9a7, after the number of trials that the new start code
  gives, and at the same trim code but for the new mismatch draws and tt
  with the coil at 1.1 (16 against 17):

  .. list-table::
     :header-rows: 1

     * - Corner, coil, power
       - Delivered
       - Code, trials, trim code
       - Simulated
       - Accepted steps
       - CPU
     * - tt, 1.0
       - 2.006 uA
       - 14, 3, 16
       - 4.08 us
       - 102,741
       - 540 s
     * - tt, 1.0, samples 1 to 3
       - 1.987 to 2.016 uA
       - 14, 3, 14 / 27 / 23
       - 4.08 us
       - 102,741 to 102,756
       - 547 to 555 s
     * - tt, 0.9
       - 1.575 uA
       - 22, 8, 16
       - 6.09 us
       - 153,205
       - 806 s
     * - tt, 1.1
       - 2.323 uA
       - 6, 11, 16
       - 7.29 us
       - 183,495
       - 966 s
     * - tt, 1.0, -10 dBm
       - 17.29 uA
       - 12, 5, 16
       - 4.89 us
       - 122,930
       - 734 s
     * - slow_cold, 1.0
       - 1.221 uA
       - 12, 5, 16
       - 4.89 us
       - 122,908
       - 662 s
     * - slow_cold, 0.9
       - 0.753 uA
       - 20, 6, 16
       - 5.29 us
       - 132,995
       - 708 s
     * - slow_cold, 1.1
       - 1.612 uA
       - 5, 12, 16
       - 7.69 us
       - 193,554
       - 1016 s
     * - fast_hot, 1.0
       - 2.824 uA
       - 16, 2, 16
       - 3.68 us
       - 92,671
       - 500 s
     * - fast_hot, 0.9
       - 2.500 uA
       - 25, 11, 16
       - 7.29 us
       - 183,537
       - 984 s
     * - fast_hot, 1.1
       - 3.008 uA
       - 8, 9, 16
       - 6.49 us
       - 163,361
       - 870 s

  The delivered currents are within 0.3% of the CI run of commit de0a9a7,
  and the thirteen runs simulate 70.0 us against 72.4 us. The census of
  the three clean-clone runs on the way, in ngspice CPU-minutes:

  .. list-table::
     :header-rows: 1

     * - Bench
       - de0a9a7 (13 jobs)
       - 48b9123
       - 09006e3
       - 5184284
     * - system
       - 203.7
       - 138.0
       - 133.4 (12 runs)
       - 157.2
     * - model
       - 23.2
       - 14.9
       - 16.2
       - 14.0
     * - compare
       - 13.2
       - 12.9
       - 12.6
       - 13.7
     * - sense_step
       - 9.1
       - 8.3
       - 8.3
       - 7.9
     * - bank_step
       - 13.1
       - 7.0
       - 7.9
       - 8.2
     * - uvlo
       - 8.7
       - 6.2
       - 7.8
       - 8.2
     * - sense
       - 8.2
       - 8.0
       - 7.7
       - 6.5
     * - idle
       - 4.0
       - 3.0
       - 2.6
       - 3.1
     * - rectifier_match
       - 2.5
       - 2.6
       - 2.1
       - 2.4
     * - the rest
       - 1.1
       - 0.5
       - 0.6
       - 0.6
     * - all
       - 286.8
       - 201.4
       - 199.3
       - 222.1
     * - longest run
       - 22.3
       - 14.7
       - 16.0
       - 16.9

  The same deck reads its CPU quite differently from one run to the next
  on this machine, with eight PSP-heavy runs sharing the cores: the
  slow_cold system runs, whose deck did not change between the last two
  runs, took 13% more in the last (662 s against 585 s at coil 1.0), and
  the sense bench, which did not change either, 15% less. The budget of
  200 CPU-minutes and 15 CPU-minutes a system run is therefore not met
  with any margin on 8 cores.

  The clean-clone ``.ci/run`` of the same commit restricted to two cores
  (taskset -c 0,1, so ``make test`` ran two sign-off jobs for each
  configuration) passed and printed 6218 s, 104 minutes, inside CI's 120.
  Other work ran on the other six cores meanwhile (up to three single-thread
  ngspice runs and, for its last 36 minutes, a clean-clone run on those
  cores). Its census came to 200.2 CPU-minutes: system 138.3, model 13.1,
  compare 12.1, sense_step 8.1, uvlo 8.0, bank_step 7.7, sense 7.3, idle
  3.1, rectifier_match 2.0 and 0.6 for the rest, with the longest run
  15.02 CPU-minutes (901 s, slow_cold with the coil at 1.1). Its system
  runs took 0.83 to 0.92 of their CPU on 8 cores. The 2-core machine
  therefore lands inside its time with about 16 minutes to spare, but the
  census and the longest run lie just above their budgets of 200
  CPU-minutes and 15 CPU-minutes a system run. The next cut must come from the system bench's cost of an
  iteration, which the compare block's 100 transistors still set at more
  than half.

CI time by block
  A system run takes as many steps as its simulated time allows at the
  40 ps limit, so its cost is the cost of a step, and nine tenths of that
  is device evaluation. Each block's share was measured on the first
  0.8 us of the tt deck (plain ngspice on signoff sim's run folder, one
  thread, 20,113 steps) with the block replaced by a stand-in, for the
  measurement only. The same deck read 64.5 s to 97.0 s of CPU in three
  batches, as the other work on the machine changed, so each stand-in is
  compared with the landed deck run beside it.

  .. list-table::
     :header-rows: 1

     * - Stand-in
       - CPU
       - Landed deck, same batch
     * - compare block removed
       - 37.5 s (-56%)
       - 85.6 s
     * - UVLO removed, uvlo_ok tied to vstore
       - 64.4 s (-25%)
       - 85.6 s
     * - UVLO divider as plain resistors
       - 75.0 s (-12%)
       - 85.6 s
     * - sense detector removed
       - 80.3 s (-6%)
       - 85.6 s
     * - bank as a 100 fF capacitor
       - 55.1 s (-15%)
       - 64.5 s
     * - the compare's ten trim buffers as sources
       - 60.3 s (-7%)
       - 64.5 s

  Two changes cut the cost without changing what the blocks do.

  - The logic drives the trim lines in both polarities (trim and its
    complement trim_n), so the compare block has no buffers of its own on
    them, and its output is taken from the second of the two inverters
    that load the SR latch equally, in place of a third stage of drive
    (78 transistors against 100). The trim capacitors see the same levels,
    because the logic runs on vstore.
  - The UVLO divider's 81 rhigh units are drawn as 16 serpentines of five
    units (9 bends) and one single unit, 17 compact-model instances in
    place of 81. Two bends cost more than the contact heads that they
    replace, so a serpentine reads 0.28% above five units (DC operating
    point, tt), the same in every group, and the taps stay at 45/81 and
    50/81 to within 0.001%.

  Three copies of each deck run side by side took 94.1 s (92.9 to 96.0 s)
  on the landed deck and 81.4 s (79.7 to 82.6 s) on the new one, 13.5%
  less, with 3.7% more Newton iterations (65,488 against 63,150), which
  was not traced. With the change the tt system run froze at code 14
  after 3 trials at trim code 16 with 2.007 uA (2.006 uA before), and
  slow_cold at code 12 after 5 trials at trim code 16 with 1.221 uA, as
  in the clean-clone CI run of commit 5184284 (signoff sim, extracted
  rectifier and bank). The compare, uvlo, sense, sense_step, idle and
  bank_step rows read as before at the corners run (compare_error 1.267 mV
  against 1.220 mV with the new mismatch draws).

  The clean-clone ``.ci/run`` of commit b052b9a (empty HOME, CI=true, 8
  cores, nothing else running) passed and printed 1118 s for its build
  and ``make test``, against 1596 s for commit 2f26056. Every row kept its
  verdict, and every system run froze at the same code after the same
  trials as in the CI run of commit 5184284, but tt at -10 dBm, which froze
  one code further at code 11 after 6 trials with 17.32 uA (code 12 after
  5 trials, 17.29 uA before). The delivered currents at fast_hot read 0.6%
  to 0.7% higher (18 to 21 nA). The ten buffers that are gone drew their
  leakage from vstore, which is the likely cause, but it was not measured
  on its own. The
  three mismatch samples are new draws again (trim codes 16, 12 and 17).
  No solver setting, step limit or schedule of the logic changed. The tt
  and slow_cold runs with the coil at nominal were run again from the CI
  run's folders at reltol 1e-4 and trtol 1 as references (plain ngspice,
  one thread, with up to eight runs sharing the cores). tt froze at code 14
  after 3 trials at trim code 16 with 1.995 uA, so the landed setting reads
  0.6% high, and slow_cold at code 12 after 5 trials at trim code 16 with
  1.212 uA, where the landed setting reads 1.228 uA, 1.3% high. The two
  references took 796 s and 999 s of CPU.

  .. list-table::
     :header-rows: 1

     * - Corner, coil
       - Delivered
       - Code, trials, trim code
       - Simulated
       - Accepted steps
       - CPU
     * - tt, 1.0
       - 2.007 uA
       - 14, 3, 16
       - 4.18 us
       - 105,262
       - 348 s
     * - tt, 1.0, samples 1 to 3
       - 1.988 to 2.017 uA
       - 14, 3, 16 / 12 / 17
       - 4.18 us
       - 105,275 to 105,282
       - 328 to 346 s
     * - tt, 0.9
       - 1.575 uA
       - 22, 8, 16
       - 6.19 us
       - 155,724
       - 475 s
     * - tt, 1.1
       - 2.318 uA
       - 6, 11, 16
       - 7.39 us
       - 186,009
       - 573 s
     * - tt, 1.0, -10 dBm
       - 17.32 uA
       - 11, 6, 16
       - 5.39 us
       - 135,535
       - 452 s
     * - slow_cold, 1.0
       - 1.228 uA
       - 12, 5, 16
       - 4.99 us
       - 125,428
       - 387 s
     * - slow_cold, 0.9
       - 0.755 uA
       - 20, 6, 16
       - 5.39 us
       - 135,512
       - 409 s
     * - slow_cold, 1.1
       - 1.613 uA
       - 5, 12, 16
       - 7.80 us
       - 196,057
       - 597 s
     * - fast_hot, 1.0
       - 2.842 uA
       - 16, 2, 16
       - 3.78 us
       - 95,181
       - 304 s
     * - fast_hot, 0.9
       - 2.518 uA
       - 25, 11, 16
       - 7.39 us
       - 186,045
       - 571 s
     * - fast_hot, 1.1
       - 3.029 uA
       - 8, 9, 16
       - 6.59 us
       - 165,861
       - 513 s

  The thirteen runs simulate 71.6 us against 70.0 us, because the
  wrapper's fix (next entry) gives back the clock that the release lost.
  Its census (doc/census.txt, generated from this run) is 135.9
  CPU-minutes, against 201.6 (system 140.0, longest run 15.3) for the
  clean-clone run of commit 2f26056 and the breakdown below for commit
  5184284. The cut reached every bench that carries the compare block or
  the UVLO, with less sharing of the cache as well:

  .. list-table::
     :header-rows: 1

     * - Bench
       - 5184284
       - b052b9a
     * - system
       - 157.2
       - 94.0
     * - compare
       - 13.7
       - 9.3
     * - model
       - 14.0
       - 7.2
     * - bank_step
       - 8.2
       - 7.1
     * - sense_step
       - 7.9
       - 5.3
     * - sense
       - 6.5
       - 4.4
     * - uvlo
       - 8.2
       - 4.2
     * - rectifier_match
       - 2.4
       - 2.1
     * - idle
       - 3.1
       - 2.0
     * - the rest
       - 0.6
       - 0.3
     * - all
       - 222.1
       - 135.9
     * - longest run
       - 16.9
       - 9.9

  The clean-clone ``.ci/run`` of the same commit restricted to two cores
  (taskset -c 0,1, so two sign-off jobs for each configuration) passed and
  printed 4834 s, 81 minutes, inside CI's 120. Up to six other
  single-thread simulations ran on the other six cores meanwhile. Its
  census came to 154.5 CPU-minutes: system 108.7, model 10.2, compare 7.7,
  bank_step 6.4, sense_step 5.8, sense 5.6, uvlo 5.4, idle 2.2,
  rectifier_match 2.0 and 0.6 for the rest, with the longest run 11.7
  CPU-minutes (fast_hot with the coil at 0.9). Every system run froze at
  the same code after the same trials, at the same trim code and with the
  same delivered current to the printed digits as on 8 cores.

  The system bench now costs 1.31 CPU-minutes a simulated microsecond
  under CI's sharing, against 2.2 for commit 5184284. The benches that are still to
  come are budgeted on that figure and on the 64 CPU-minutes of headroom:
  the startup bench at the levels where its net current is smallest, one
  level a configuration (three corners and the detuned coils at
  slow_cold, five runs of about 1.5 us, about 10 CPU-minutes, with the
  whole staircase a make target), and the logic's gate netlist and its
  leakage equivalent (at most 10 CPU-minutes at the three corners).

Merged netlists in a layout fault's build
  The first CI run with the merged netlists (commit 48b9123) failed the
  rectifier's planted layout fault, whose build is ``make layout``. The
  layout target also built the merged netlists, and ``signoff extract``
  refuses a layout that does not match its schematic, so the fault's
  build failed before its LVS could catch it. The merged netlists now
  have their own target (``make merged``), which the benches' targets
  call, and the fault's build draws the GDS alone.

Release one clock early under d_cosim
  The d_cosim wrapper holds each input at its last known level, and its
  hold ran only on a change of the inputs. d_cosim sets their first levels
  without an event, so every held level stayed unknown until the first
  change, and clk_g's change from unknown to high counted as a rising
  edge. Where the comparator's output was high from time zero, that first
  change was the release itself, and the synchroniser counted one edge
  before the first clk_g rise, so the logic left reset one clock early.
  The tt system run froze 100 ns sooner than the logic's own schedule
  (cal_us 3.186 us), where the deck with the compare block of the entry
  above, whose output starts low, gave 3.283 us with the same code,
  trials and trim code. The hold now also takes the inputs with the power-on reset, and
  tests/logic/release_tb.sv holds the inputs steady from time zero, with
  better low and with it high, and checks that the logic leaves reset two
  clk_g rises after rst_n. The wrapper before the fix fails both cases.

Storage node falling during the calibration
  The system bench now prints cal_iout_ua, the mean current into the load
  from the release to the freeze. In the clean-clone CI run of commit
  b59f4bc it is negative at -18 dBm at every corner and coil, -0.86 uA at
  tt with the coil at 1.0 and -0.39 to -1.53 uA in the other runs, and
  +12.5 uA at -10 dBm. With the replica on and the compare block clocked,
  the front end takes more from vstore than the rectifier gives, before
  the logic's own clocked current, which d_cosim does not draw. Held within
  77 mV of the release level (the hysteresis less 20 mV), the storage must
  then be at least 37 pF at tt and 133 pF at slow_cold with the coil at 1.1
  (1.49 uA for 6.90 us), where the model assumes 100 pF. The storage
  capacitance is stated once the logic's clocked current is measured.

Census cases left out of the repository
  The census's known-answer cases are run folders whose logs end in .log,
  which .gitignore ignores, so the first clean-clone CI run of the census
  found none of them and failed 12 of its 13 cases. The ignore file now
  keeps tests/cases/census, and the next clean-clone run passed them. The
  measurement cases, which run the benches' measurement files outside
  signoff, printed "ROOT: no such variable" at the new CPU line, so
  tests/measure_tests.tcl now sets ROOT as signoff does.

Diode fit from the whole rectifier chain
  The model bench first swept vstore against vss through all six
  diodes in series and referred the sweep to one diode. Beyond 0.1 V on
  each diode the inner nodes sat below the substrate, whose junctions then
  carried most of the current (0.8 mA with vstore at -0.9 V), and the body effect split
  the voltage unevenly, so the fit described no diode of the rectifier.
  Each diode is now swept in place in its own copy of the cell, with the
  other five holding no voltage, and the six currents are combined by
  their geometric mean at each voltage.

Clocked logic stopped on the time step
  The routed logic clocked from its release stopped on "timestep too
  small" at a clock edge between 0.03 us and 1.4 us after the release in
  every first run. Fed through the bench's usual 10 ohm, ngspice named the
  supply node, with Gear or the trapezoidal rule, at reltol 1e-4 or 1e-3,
  and with 10 pF, 100 pF or 1 nF on the node. From ideal sources it named
  a logic net, the clock or the clock gate's stack instead. Held in reset
  with its clock tree running, the same netlist ran through. The bench now
  feeds the netlist and the clock gate from ideal sources and integrates
  with the trapezoidal rule at trtol 1, reltol 1e-4 and a 1 ns step limit,
  which ran at every corner. At reltol 1e-3 and a 5 ns limit the tt and
  slow_cold runs went through and read tt 0.14% above the reference, but
  fast_hot stopped at 1.40 us; with abstol 1e-8 and vntol 1e-4 added,
  fast_hot went through and tt stopped at 1.05 us.

Leakage equivalent of off devices alone
  The first equivalent summed only the off devices with the supply across
  them and the stacks, and read 33% low at tt (28.3 nA against 42.3 nA in
  reset, 29.3 nA against 43.1 nA frozen). The gate oxide of every on
  device whose gate sees the supply leaks about as much: an inverter with
  its input low draws 24.8 pA, of which its off nMOS alone draws 15.4 pA.
  The equivalent now carries those on devices as well.

Equivalent with every leak path
  With every leak path of every cell (68 devices, stacks included), a tt
  system run took 312 s against 226 s without it, side by side. Four kinds
  at two lengths carry about 98% of the leakage at every corner, so the
  equivalent keeps only those, eight devices. Side by side the tt system
  run then took 242.9 s against 240.9 s, and the leak bench holds the
  compact form within 2.2% of the netlist at every corner.

Frozen state lost in gmin stepping
  The idle bench's first operating point started the routed logic from
  node sets of its frozen state. Plain Newton failed, gmin stepping dropped
  the node sets, and the logic settled with its release flip-flops cleared
  (code 15, trim code 16, run high). The logic now starts from initial
  conditions of the same state in a short static transient, and plain
  Newton given 1000 iterations settles its operating point in 40 s, where
  gmin stepping took 122 s to the same draw.

Compare latch balanced at the idle operating point
  Started from the operating point, the compare block's SR latch settled
  with both sides at 0.54 V and drew 12.7 uA through its gates, so the
  frozen draw read 12.8 uA. A latch holds its last decision, which in a
  climb with no RF is "not better", and the idle deck now starts it there
  by an initial condition. The draw is then 98 nA.

VCD cases left out of the repository
  The switch-level solve's cases read hand-written VCD files, which the
  ignore rule for waveforms kept out of the repository, so the first
  clean-clone CI run failed those five cases. The cases are now named
  .vcd.txt, and the next clean-clone run passed them. The hand-written SPEF
  cases are named .spef.txt for the same reason, since the project keeps
  no extraction output.

CI time with the logic benches
  The clean-clone ``.ci/run`` of commit 5fa9b37 (8 cores, empty HOME, up
  to two other single-thread simulations on the machine) passed and
  printed 1217 s, with the stock flow now in the build beside the
  layouts. Its census (doc/census.txt, generated from this run) is 110.1
  CPU-minutes over 211 runs, system 74.7, longest run 8.4 (slow_cold,
  coil 1.1). The same decks read lower than in the b052b9a census, whose
  system runs took 94.0 CPU-minutes on the same codes and steps, so only
  side-by-side runs compare. The new runs cost 2.0 CPU-minutes (logic_leak,
  three corners, 35 to 46 s) and 0.25 (powerup, 15 s), and the
  equivalent in the system runs cost 0.8% side by side (tt, 242.9 s
  against 240.9 s), about 0.6 CPU-minutes over the thirteen runs. The idle
  bench lost its climb: side by side on pinned cores, its operating point
  and static run took 49.7 s against the old run's 72.7 s. That cut pays
  0.4 of the 2.9 CPU-minutes added, so the rest is not paid for by a cut
  yet, and the census stays inside its 150 CPU-minutes. Every system run
  froze at the code, after the trials and at the trim code of the b052b9a
  run, with the same count of accepted steps to within 7. The slow_cold
  system runs reach their operating point through ngspice's transient
  fallback, with and without the equivalent (checked on the slow_cold
  deck's first nanosecond). The clocked bench is not in CI: a corner takes
  26 to 51 CPU-minutes (make logic-clocked).

  The clean-clone run of the same commit restricted to two cores
  (taskset -c 0,1, two sign-off jobs, nothing else on those cores) passed
  and printed 3348 s, 56 minutes, inside CI's 120. Its census came to
  102.2 CPU-minutes: system 69.0, compare 6.0, model 5.6, logic_leak 2.1
  and idle 0.9 among them, with the longest run 7.2 CPU-minutes (slow_cold,
  coil 1.1). Every system run printed the same code, trials, trim code and
  delivered current as on 8 cores.

  The last clean-clone run, of commit 17a68ae (the model's clocked
  currents at the deck's own setting, the gate tools' reader shared with
  the finger merge, and the SPEF cases renamed), ran on 8 cores with
  nothing else on the machine and printed 1045 s. Its census is 108.1
  CPU-minutes (system 75.6, longest run 8.1), with the same verdicts, the
  same system figures to the printed digits, and the model's lowest
  calibration margin 30.5 mV (fast_hot, coil 0.9).

Model error read on a charging front end
  The model bench read the front end's delivered current over 200 RF
  cycles ending 0.72 us after a cold start, while the rectifier's stores
  still charged, and at slow_cold and -20 dBm it read -17 nA against the
  model's 98 nA (clean-clone CI run of commit 5fa9b37, extracted rectifier
  and bank). A limit on the drift between the two halves of one window
  would not have bounded what was left, because the halves are 109 ns
  apart against a time constant near 0.44 us. Each front-end run now
  reads three windows 0.45 us apart and gives a figure only where they fit
  a settling curve with the correction I3 + (I3 - I2)^2 / ((I2 - I1) -
  (I3 - I2)) - I3 within 1% of the settled figure (tools/settle.tcl, with
  tcltest cases for a rising and a falling exponential, a flat record in
  both orders, a reversed and a turning record, a short and a garbled
  one). The judged run of 1.15 us starts from the inner nodes' levels that a
  7 us cold run of the same netlist reached (make front-end-levels,
  tb/front_end_levels.txt), not from the model's. Section 3 (settled
  front end for the model) has the runs.

Averaging windows against the bench clock and the time points
  The first 3.5 us cold records (signoff sim, model_record, extracted
  rectifier and bank, three windows of 200 RF cycles 0.45 us apart) read
  the middle window 4.5 to 5.9 nA above the mean of the outer two at every
  corner and power, 2.0191, 2.0245 and 2.0203 uA at tt and -18 dBm, so
  none fitted a settling curve. 200 RF cycles are 2.18 periods of the
  bench clock, whose edges couple charge into vstore through the clock
  gate's inputs, and the outer windows lie 8.97 clock periods apart. The
  windows became two clock periods of the current first averaged over one
  RF cycle. Made with meas avg, that average left a pattern that repeated
  every four windows at slow_cold and -20 dBm (98.16, 96.69, 95.20, 96.84
  and 98.49 nA), because 0.45 us is 411.75 RF cycles and meas avg extends
  its interval to the next time point: on a 1 GHz sine at a 30 ps step it
  moved the end of a 1 ns average from 6.2 ns to 6.218 ns and read 4.0% of
  the amplitude. meas also keeps its results to about seven digits, so a
  difference of two charge integrals read a mean of 1.5 as 1.501. The
  window ends are now interpolated on the charge's integral in vector
  arithmetic, in the model bench and in the system bench. The stand-in
  case with 2 uA clock pulses and 5 uA of carrier on 1.5 uA
  (tests/cases/system_measure_ripple.sp) reads 1.88006 uA against the
  stated 1.88006 uA, where the former window read 2.01313 uA. The code map
  and the rectifier bench still average with meas avg over 200 RF cycles
  or more, where the extension is at most one 30 ps to 40 ps step.

Replica hold drawn down at the start of a judged run
  The first judged runs from recorded levels kept the code map's sense
  enable high for 10 ns, long enough for the replica's bleed to draw its
  hold from the recorded 0.489 V to 0.414 V at slow_cold and -20 dBm. The
  hold then recharged through the replica's diode for microseconds, and
  the three windows (96.86, 95.91 and 95.01 nA) gave a correction of
  22.5%. The judged run now holds sense_en and run low from the start,
  as they are in the frozen state, and the hold keeps its level.

Transistor reference against the step
  The front end's delivered current at a held trapezoidal step is high by
  an error that goes as the square of the step. From the recorded levels,
  with the window ending 0.85 us, 15 ps read 0.40% (fast_hot, -18 dBm),
  0.94% (tt, -18 dBm), 1.23% (fast_hot, -20 dBm), 1.6% (slow_cold,
  -18 dBm), 2.9% (tt, -20 dBm) and 7.4% (slow_cold, -20 dBm) below 30 ps,
  and at slow_cold and -20 dBm 7.5 ps read 2.3% below 15 ps (96.71, 89.49
  and 87.43 nA over a window ending 0.95 us). The 30 ps of the earlier
  model bench therefore read its reference up to about 11% high there.
  Gear at 30 ps read the same point 34% below the trapezoidal rule at 30 ps. The model bench now runs the
  front end at 15 ps, which reads about 3% high at slow_cold and -20 dBm
  and about 1% or less elsewhere, and doubles its runs' CPU. The system
  bench's 40 ps step is not checked against a finer step at -18 dBm yet,
  and its delivered figures may read high by a few percent on the same
  account: ``step_error`` in ``signoff/pending``.

System delivered current read before it settled
  The system bench read its delivered current over 200 RF cycles 0.35 us
  after the freeze. Run on past it (tb/system_settled.sp, make
  system-settled, coil 1.0, -18 dBm), with the old windows it read 1.9641,
  1.9784 and 1.9853 uA at tt at 0.45 us spacings, so the figure was about
  1.3% short of its settled value there, 1.4% at fast_hot and 2.0% at
  slow_cold (five windows, the settled value fitted to the last three).
  After the freeze, where the replica is disabled, the delivered current
  rises with a time constant of 0.7 to 0.9 us in the record below; which
  node sets it was not isolated. The bench now reads it 1.25 us after the freeze,
  over the two-clock window, and section 3 (system bench settled) has the
  record that puts it within 0.5% of settled at every corner.

CI time with the settled figures
  The clean-clone ``.ci/run`` of commit 1c8e4c4 (8 cores, empty HOME,
  nothing else on the machine) passed and printed 1252 s. Its census
  (doc/census.txt, generated from this run) is 134.7 CPU-minutes over 211
  runs: system 91.5 (13 runs, 83.1 us simulated, longest 9.6 CPU-minutes
  at tt with the coil at 1.1), model 16.5 (the six front-end runs 154 to
  171 s each), compare 5.5, bank_step 4.6, sense_step 3.5, uvlo 3.3, sense
  3.2. Against the last census, of commit 17a68ae (108.1, system 75.6),
  the settled figures cost 26.6 CPU-minutes: the system runs read 0.88 us
  later, 11.5 us more of simulated time over the 13 runs, and the model
  bench's front-end runs went from 0.72 us at 30 ps to 1.15 us at 15 ps.
  No cut elsewhere was made to pay for them, so the census stands 15.3
  CPU-minutes under its 150. Every system run froze at the code, after
  the trials and at the trim code of the 5fa9b37 run, and every delivered
  figure rose, by about 1.1% to 2.1% (0.752 to 0.768 uA at slow_cold with the
  coil at 0.9). model_error is met at every point (+2.02% to +11.32%).

  The clean-clone run of commit 1e3c963 (the same circuits and benches,
  with the documents of this run) restricted to two cores (taskset -c 0,1,
  two sign-off jobs, nothing else on those cores) passed and printed
  4111 s, 69 minutes, inside CI's 120. Its census came to 127.6
  CPU-minutes: system 83.7, model 16.7, compare 5.5 among them, with the
  longest run 8.9 CPU-minutes (slow_cold, coil 1.1). Every figure that the
  sign-off printed equals the 8-core run's.

Start-up rail pumped from rf, a second time
  A four-stage Dickson chain from rf with 4.1 fF pump capacitors, 10 fF
  stores and 1 um by 0.3 um diodes was drawn to carry the bank's drivers
  above vstore below the release. In a scratch run of the chain alone
  (schematic) with the extracted bank as its load, rf driven by a sine and vstore held at 0.1 V, its
  output reached 0.043 V after 5 us at slow_cold with 0.31 V at rf (the
  rf peak at code 0 with the coil at 0.9), 0.22 V with 0.45 V and 0.16 V
  at tt with 0.30 V. With 2 um by 0.13 um diodes it stayed under 0.01 V,
  because the short diodes leak back as much as they pass. A diode of
  these sizes passes picoamperes at the 0.1 V left to it in each stage,
  while a rail that carries the switches' gates to 1 V within microseconds
  needs tens of nanoamperes into about 100 fF, so no pump small enough to
  leave the node's capacitance alone serves. A rail from the rectifier's
  own output was tried next (section 3, start state at low vstore).

No single start code near the release
  A lossless capacitor in place of the bank starts all three coils at
  slow_cold with vstore at 0.5 V, but not with vstore at 0.9 V. In a
  scratch run of the landed blocks (extracted rectifier, schematic sense,
  compare and UVLO) with the bank replaced by an ideal capacitor (-18 dBm, vstore held, 2 us), the net current into vstore was
  -267, -93 and +775 nA with the coil at 0.9 and 80, 95 and 110 fF, and
  +1213, -135 and -256 nA with the coil at 1.1. At 0.9 V the rectifier's
  loaded Q is higher and the window of each coil narrower than the 10%
  spread of the coil, so no fixed start state starts both detuned coils
  at slow_cold near the release, whatever its loss. The start-up row at
  those two coils is out of reach for a start state that does not tune
  before the release.

Start rail pumped from rf over a longer run
  The rf-pumped start rail was judged on 5 us runs, while a start takes
  milliseconds. Run alone for 54 us (four stages, 2 fF pumps, rf a 0.30 V
  sine), it reached 72 mV at slow_cold, still rising by 0.5 mV/us, and
  settled at 0.647 V at fast_hot (scratch decks, schematic pump). Pumps
  small enough for the node's budget cannot lift the rail to 1 V in a
  millisecond, so the rail is not pumped from rf.

Start rail pumped from vstore by the clock
  A clocked five-stage pump from vstore for the bank's supply held 0.78
  to 0.85 V at tt while drawing 55 nA at 0.3 V, and collapsed to 0.14 to
  0.59 V at fast_hot, where the bank alone leaks 51 to 71 nA at 1 V
  (scratch decks of the block alone, schematic, 20 us). Its self-paced
  phases overlap, so each stage conducts back on every edge. Not kept.

Latch-swap fault lost to a step failure
  With the latch's third input, the latch-swap fault stopped the compare
  bench at slow_cold and 0.4 V on "timestep too small", and the faults
  item of the clean-clone CI run of commit c3709f8 failed. The bench's
  abstol of 1e-13 is ten times ngspice's default. At 1e-12 the fault
  fails compare_down at all nine points, and the unpatched bench matches
  that CI run (same decisions and trims, tracking within 0.0021 mV;
  signoff sim, nine points and 30 samples, schematic block).

Holds that raised the system bench's CPU
  The supply switch first held all nineteen lines through transmission
  gates (61 devices), and the clean-clone CI run of commit c3709f8 read
  192.9 CPU-minutes against 120.3 for commit d6752f1. A tt system run
  took 552 s with every hold and 412 s with none (signoff sim, three at a
  time). Lines held at 0 now get only a pull-down until rst_n rises, only
  run, code3 and code2 keep a gate, and the trim lines, which drive no
  gate, are not held. A pull-down released at uvlo_ok let a line rise by
  79.3 mV at tt (make logic-release, limit 50 mV), hence rst_n. The run of
  commit ac1da08 read 156.7 CPU-minutes, still over 150 (``census`` in
  ``signoff/pending``).

Model's start code left behind
  The logic's start code moved from 15 to 14, but the model kept 15, so
  the model bench of commit d6752f1 climbed from the wrong code. Both are
  12 now, and tests/model_tests.tcl (start-code) fails unless the logic,
  the model and the switch's holds agree (checked with the logic at 13).

Reset draw at fast_hot
  At fast_hot and vstore 0.9 V with no RF, the front end in its reset state
  draws 1.394 uA (startup bench at -60 dBm, landed core, signoff sim,
  extracted rectifier and bank, schematic control blocks),
  nearly all of it the routed logic's reset leakage equivalent. With the
  coil at 0.9 the front end at the start code gives less than that near
  the release, so the start-up there needs the logic's leakage held off
  until the release as well as a tuned start state.

Startup windows on a small current
  The startup bench fits its three windows with tools/settle.tcl, whose
  flat floor is 0.1% of the last window. A net current near zero that
  still moves by a few tenths of a nanoampere (-3.777, -3.725 and -3.638 nA
  at slow_cold, coil 0.9 and 0.3 V on the landed core) then fits no
  settling curve and the bench prints no figure, which counts as a miss.
  The levels whose current settles to within the floor, or along a
  settling curve, get a figure.

Start block's rail from zero
  The start block tried after the pump (section 3, start state at low
  vstore, design 3) ran the bank's drivers from the rectifier's own output,
  held near 1 V below the release by a diode and a pMOS whose gate is at
  vss. Started from its high level the rail held, but started from zero at
  slow_cold with the coil at 1.0 and vstore at 0.1 V it rose to 0.27 V in
  0.3 us and then stayed between 0.27 and 0.43 V to 3 us (signoff sim of a
  scratch copy of the startup bench started from zero, extracted rectifier
  and bank, schematic start block), with rf at 0.38 V
  and the net current into vstore at -1 nA (-3 nA at 0.2 V). Below about
  0.5 V the start code's switches are half driven and lossy, so the rail's
  own rise lowers the rectifier's drive, and a run started at the high
  level also fell to 0.39 V at 0.2 V. Whether the rail leaves that state
  over a real start-up's milliseconds is not shown, so the block was not
  kept.

Idle bench's operating point with the start block
  With the start block in the core the idle bench's operating point needed
  dynamic gmin stepping (a singular matrix at a logic cell's internal
  node), and the run took 125 to 150 CPU-seconds against 45.9 s without
  it (signoff sim at tt, machine shared with other runs). Initial
  conditions for the start block's rail and code gates at their frozen
  levels did not remove it. The idle figure itself moved from 98.3 nA to
  98.79 nA. The block was not kept (start block's rail from zero).

System operating point with the start block
  The first clean-clone CI run with the start block (commit 865bb7e) lost
  the system runs at slow_cold with the coil at 1.0 and 1.1: gmin and
  source stepping failed and the transient's own operating point stopped
  on "timestep too small". Below the release the rectifier's output is
  joined to vstore only through the start block's drop, which passes
  leakage alone without RF, so nothing set its level. The system decks now
  start it at vstore's level with the rectifier's stores, and both runs
  complete (1.2307 uA at code 12 with the coil at 1.0, signoff sim). The
  same CI run lost the model bench's six front-end runs, because the
  model bench lists the cells it simulates and the start block was not
  among them. The block was not kept (start block's rail from zero).

Off drains above the thin oxide's rating
  The bank step bench now holds vstore at vctl and prints the largest
  drain-gate and drain-source voltage of the bank's switches and clamps and
  of the rectifier's diodes over the step. Against the 1.65 V that the
  kit's process specification states for the thin oxide (gate-source at
  125 C, sections 2.1 and 2.2; it states no separate drain limit), the
  off arms' drains read 1.962 V at fast_hot and -10 dBm, 1.796 V at -18 dBm
  and 1.650 V at tt and -10 dBm, with Msw2 setting each; tt at -18 dBm read
  1.478 V and slow_cold 1.139 V and 1.336 V, and the diodes at most
  1.04 V (clean-clone CI run of commit ccc7ba5, extracted bank and
  rectifier). An off drain sits at its clamp level, about vctl less
  0.28 V, and swings up from there by twice its share of the RF amplitude
  (1.02 V to 1.96 V at fast_hot and -10 dBm), so its level must be chosen
  for the peak as well as the trough. The clamps are unchanged, and the row
  is listed as missed.

Pump plates turned over, on their own
  Turning the rectifier's pump capacitors over (top plate on rf, metal5
  bottom plate on the pump node) takes the plates' substrate capacitance
  off rf, but the pump node passes it back to rf through the pump, at
  about 95% with the 0.6 pF pump. Magic gives a lone 20 um cap_cmim
  2.80 fF from its top plate and 5.54 fF from its bottom plate to
  substrate, so the turned-over plates saved about 0.6 fF on rf in a
  schematic estimate with the extraction's plate and wiring loads (87.5
  against 88.1 fF at slow_cold, scratch AC deck, not kept). The saving
  came from the smaller pump that the turned-over plates allow, from the
  clamps' pump node moved onto the middle diffusion, and from the shorter
  pump-node wiring of the redrawn layout (section 3, node capacitance and
  coil).

On-arm Q below 80 at slow_cold
  The bank bench's new on-arm figure read 74.2 at slow_cold on the landed
  bank (1.6 um units, 2 um of switch a unit), against the 80 that the plan
  asks, and 79.3 with 1.54 um units. The switch's on-resistance against
  the unit's capacitance sets it. The switch fingers are now 2.1 um, which
  gives 83.7 (signoff sim, bank bench, extracted bank and rectifier). Their
  drains add 1.1 fF to code 0 at slow_cold.

Bank unit under 1.54 um
  1.50 um and 1.52 um units failed DRC (MIM.h, "TopVia1 must be over MIM"
  at every unit), because the kit's generator keeps its TopVia1 array at
  one size as the MIM shrinks. 1.54 um passes.

Switch fingers against the substrate tap
  With 2.1 um fingers the switch row's gates came within 0.3 um of the vss
  rail's pSD (rule pSD.j, 31 errors). The row now sits 0.05 um lower.

Coil of 125 nH with 16 um pumps
  With 16 um pumps, and then 15 um, code 0 was 205.5 fF at slow_cold
  (extracted), which left the node 11.88 LSB above code 0 at 125 nH,
  under the 12 of the bank's margin row. 14.5 um pumps give 204.9 fF and
  12.11 LSB (signoff sim, bank bench).

A 20 ps step in the system bench
  The system bench at slow_cold with a 20 ps step limit stopped on
  "timestep too small" at a dac_bridge output at the first clock edge
  (100 ns). 19 ps and 21 ps ran past it, so the step error is measured at
  19 ps (section 3, step error of the system bench).

Model bench's front end on the new node
  With the levels recorded again for the 125 nH node, the model bench
  gave no figure at two points. At slow_cold and -20 dBm the windows read
  0.195223, 0.194869 and 0.194896 uA: a first step of 0.18% and then a
  rebound of 0.014%, within the solver's noise, which the settling fit
  took for a turning record. A last step within the 0.1% floor after a
  larger first one is now read as settled at the last window, with what
  can be left bounded by the floor (tools/settle.tcl, two known-answer
  cases and one just over the floor). At fast_hot and -20 dBm the operating
  point printed a singular matrix at two UVLO divider nodes and then
  completed by dynamic gmin stepping; the bench took the warning as a
  failed run. A singular matrix that the log shows resolved by gmin
  stepping now passes, and every other failure line still fails
  (tests/spice_log_tests.tcl). Both points then gave +1.59% and +8.66%
  (signoff sim of the model bench).

Compare latch balanced in the reset state
  An operating point of the reset state left the compare's SR latch
  balanced (534 nA at slow_cold, 22.4 uA at fast_hot, against 0.05 nA and
  40 nA after 2 us), because nothing set it while locked. An inverter of
  uvlo_ok now drives a third input of one NOR, with a dummy input on the
  other. The compare bench holds uvlo_ok low for 150 ns and reads the same
  decisions, trims and trip points (signoff sim at three corners,
  schematic block).

Code map read before it settled
  The code map read its current 0.5 us after the freeze with Gear at
  50 ps, 4.1% under the settled value at tt and code 13 (2.084 against
  2.173 uA from windows at 1.25, 1.70 and 2.15 us). It now reads as the
  system bench does, 0.53% low, in 149 s of CPU in place of 319 s (signoff
  sim, extracted rectifier and bank).

Snaked rppd not extracted from GDS
  The kit's snaked rppd came back from Magic's GDS input as shorted
  slivers, so LVS saw a wrong device. The detector's resistors are now
  straight segments of at most 20 um in series, about 1% high from the
  extra heads (signoff run of the sense configuration).

rppd without EXTBlock
  Magic writes rppd with no EXTBlock, so DRC flagged Rppd.d and the
  extraction found no resistor. tools/resistor_blocks.py adds the block
  over each resistor's body and heads in its own cell after Magic (signoff
  run of the sense configuration).

Ripple from the sense detector's first floorplan
  With the pump over the filter end, 0.38 fF of coupling onto vsense gave
  2.73 mV of ripple at tt against 0.3 mV. The pump now stands over the hold
  end, 0.111 mV (sense_step, signoff sim, extracted detector).

Plate capacitance of the drawn sense detector
  The pump's plates put 6 fF more on rf than the schematic's wire loads,
  which took the node's margin above code 0 to 10.14 LSB at slow_cold
  against 12 (bank bench, signoff sim). The coil came down from 125 nH to
  122 nH, margins 14.21, 12.08 and 16.93 LSB, at the cost of 10% of the
  delivered current at slow_cold with the coil at 0.9 (section 3, code
  map, whole).

Operating point with the extracted sense detector
  With the detector extracted, the operating point at slow_cold failed in
  the model bench's cold record runs and at three code-map codes, and with
  the boosted track gates the model bench's runs from recorded levels
  failed at four of six points (clean-clone CI run of commit 8e714ed), on
  nodes that rest on leakage at DC. The fix is 1000 DC iterations in both
  benches, start levels for the replica's pump and hold in the code map,
  and a 1e12 ohm shunt in the model bench's front end. A converged
  operating point was unchanged by the first, and the shunt moved the two
  points that had converged by -0.009% and -0.10% (signoff sim).

Resistor bodies in the extracted sense detector
  The eight nets of the extracted sense detector that sit on capacitors
  alone are the bodies of its rppd bars, which Magic 8.3.629 extracts as
  nodes of their own on no device, not loose metal, so the layout has
  nothing to remove. A finger merge that folds each body's capacitance
  onto its resistor's two terminals was built: without itl1=1000 the model
  bench and the code map then reached their operating points at slow_cold
  by gmin stepping with the same figures, and without the 1e12 ohm shunt
  or the replica's start levels they failed (signoff sim, coil 1.0,
  -18 dBm and code 13). It is not landed: the model bench's levels
  recorded on the fold also carried the bank's start port, which was taken
  back (below), and they were not recorded again, so every aid stays.

Bank start port and the slow_cold operating point
  A drawn bank whose start arms (3 and 2) take their gate drive from a
  vstart port with its own well passed its own sign-off with unchanged
  bank figures, but in the clean-clone CI run of commit 3b8ba85 the system
  bench's operating point failed at slow_cold with the coil at 0.9 and
  1.1: the transient fallback itself stopped on "timestep too small" at an
  rppd node of the sense detector, so detuned and cal_time had no value
  there. The same deck with the earlier bank converged (signoff sim,
  slow_cold, coil 0.9, with the folded sense detector). The operating point at slow_cold rests on that
  fallback (``operating_point`` in ``signoff/pending``), so the port is
  not landed until the bench has an operating point that converges.

Compare measurement cases without the track gates
  The clean-clone CI run of commit 74ba7b1 stopped in make test-measure:
  the compare cases printed no noise, because the noise pass now needs the
  block's track gate levels and the stand-ins had none. The stand-ins now
  carry two gate nodes, and the cases read their known noise within 0.2%.

CI time with the drawn detector
  The census of the clean-clone CI run of commit 43f9eed read 164.4
  CPU-minutes against 150. The system bench now reads 0.8 us after the
  freeze (0.43% to 0.63% short of settled, section 3, system bench
  settled) and the model bench's windows stand 0.3 us apart (judged
  figures moved under 0.02%). The clean-clone CI run of commit c073abe read
  138.2 CPU-minutes (system 94.7, model 15.2) in 1286 s.

Start rail pump short of its loads
  The four-stage rf pump of the first start rail (0.15 um by 0.13 um
  diodes, 3 um pump capacitors, 0.5 pF store) gives 0.11 pA into vrail
  at 0.8 V at slow_cold with the 0.31 V rf peak where vstore waits, while
  the start switch alone draws 0.40 pA there and the tripped start arms
  21 pA, so the rail stops near 0.71 V, short of the 0.83 V trip. A
  pump of eight stages gives 1.16 pA for 8.3 fF on rf. Not placed in the
  core (section 3, start rail judged by its DC balance; start_balance and
  start_loads, signoff sim, schematic).

Start arms' gates on the rail
  With the start arms' gate inverters on vstart, the extracted bank draws
  16.1 pA from a 0.8 V rail at slow_cold, 13.1 pA of it the switches'
  gate tunnelling, and 5.68 nA at fast_hot, 5.30 nA of it the off
  inverter nMOS (6 um at vds 0.8 V). Neither fits a rail pumped from rf.
  The tunnelling sets a floor for any start rail at slow_cold, and the
  inverter nMOS must be stacked or thick oxide for one at fast_hot
  (bank_vstart, a scratch deck run with signoff sim on a scratch copy of
  the extracted bank with the start arms' supply on a port of its own).

Start rail clamp at -10 dBm
  The pump's clamp (three thick-oxide diodes driving a thick-oxide shunt)
  holds vrail below 1.55 V at fast_hot and 1.65 V at tt with vstore at
  0.9 V at -10 dBm, but at slow_cold its shunt's gate charges on
  picoamperes, and a rail held at 1.65 V still gains +4.3 nA (start_pump_clamp
  at the rf peak of the startup bench at -10 dBm, signoff sim,
  schematic). A wider shunt doubles the clamp's leakage.

Start trip rising with temperature
  The start switch's trip compares two subthreshold currents of a
  thick-oxide pMOS divider, and its edges rise with temperature, 0.83,
  0.94 and 1.11 V at slow_cold, tt and fast_hot, with the switch's own
  draw at the upper edge 1.03 pA, 80.8 pA and 9.18 nA. On a slow falling
  rail at slow_cold the detector never untrips, and at tt the start
  gates' charge takes vrail 309 mV down, below the lower edge (start_loads
  and start_ramp, signoff sim, schematic).

Start gates' draw read over a part cycle
  The start arms' gate supply read 0.2 to 2 nA, because a plain mean over
  200.6 ns leaves a part RF cycle of capacitive current. Whole-cycle
  windows give 1.8 to 15.9 pA (startup bench copy, signoff sim,
  extracted rf blocks).

Start multiplier phases overlapping
  With phb taken from ph through one more inverter, both switches of a
  stage were on together and the first stage sat under vstore. Two chains
  that differ by one fast inverter give 58 pA into 0.83 V at slow_cold
  (scratch deck, schematic).

Start multiplier drivers at slow_cold
  The phases swung only 48 mV at 0.27 V, because the nMOS carry thirty
  times the pMOS current there. Wide short pull-ups, long pull-downs and a
  slower ring give full swings (scratch deck, schematic).

Start multiplier draw at tt and fast_hot
  Unstarved, ring and drivers drew 85.8 nA at tt and 731.5 nA at fast_hot
  at 0.3 V, over the margins. A long-nMOS footer with a 1 pF reservoir
  cuts them to 24.3 and 87.2 nA (start_mult, signoff sim, schematic).

Start multiplier bench settings
  The ring sat at its operating point at tt, then the run stopped on a
  1e-18 s step, and later found no period where the footer lifts the
  swing. The bench starts the ring from uvlo_ok's state, runs at a chgtol
  of 1e-18 C (within 0.2% of tighter runs) and reads crossings at the
  swing's middle (start_mult, signoff sim).

Start limiter line kicked by the ring
  The limiter's stop line, held by 0.12 pA, was pumped down by the ring's
  edges and halved its rate. Two buffer inverters and a wider pull-up
  restore 44.98 pA at slow_cold (start_mult, signoff sim, schematic).

Start multiplier short at fast_hot
  The footer-starved ring gives 5.35 nA at the 1.108 V edge at vstore
  0.6 V, less than the switch's 9.18 nA, so fast_hot with the coil at 0.9
  does not trip. Not fixed (start_mult, signoff sim, schematic).

Start limiter at slow_cold
  At vstore 0.94 V the limiter's sense node charges on 34 pA, so the rail
  overshoots its 1.54 V level to 1.632 V (1.692 V with four stages).
  Not fixed (start_rail, signoff sim, schematic).

Climb started at code 14 under d_cosim
  The d_cosim wrapper set its own START_CODE of 14, so every system run
  started its climb two codes above the chip's 12, and the start-code test
  did not read the wrapper. The wrapper now takes the search's own
  parameters, and the test reads every START_CODE of the program that
  zarect_top loads. Every run froze at its earlier code after two more
  trials upwards, the longest fast_hot with the coil at 0.9, 14 trials in
  7.70 us (signoff sim of the system bench at every corner and coil).

Detuned row read high at the 40 ps step
  At slow_cold with the coil at 0.9 the CI bench froze at code 19 with
  0.922 uA, but at 10 ps code 19 delivers 0.868 uA (section 3, code map at
  the fine step). Cause: the trapezoidal rule's warping at 40 ps moves the
  tuned node by about 0.8 LSB, and the replica's optimum sits 0.17 code
  under the load's, so a climb upwards stops one code low on a near-tie.
  Fix: the climb retries that code once with the trim two codes lower, and
  the detuned rows come from 10 ps runs. The row stays missed under
  mismatch (section 3, detuned attempts 5 to 7).

System operating point lost with a new leakage equivalent
  With the logic's leakage equivalent generated again from the routed
  netlist of the climb's retry, the system bench at slow_cold stopped at
  its operating point: gmin stepping, source stepping and the transient
  fallback all failed on singular matrices in the compare's boost node and
  the replica's resistor bodies, while the earlier equivalent had passed
  by the transient fallback alone. Those nodes rest on the leakage of off
  devices. The system bench now puts a 1e12 ohm shunt on every node, as
  the model bench does, and converges by dynamic gmin stepping at tt and
  slow_cold. On the earlier logic it read 2.0635 against 2.0636 uA at tt
  and 1.3653 against 1.3653 uA at slow_cold with the coil at 1.0, at the
  same codes after the same trials (signoff sim, extracted rectifier, bank
  and sense detector).

CI time with the climb's retry
  The retry adds a trial to every climb upwards that took a step. The
  quiet 8-core clean-clone run of commit d8f81d1 read 148.0 CPU-minutes
  in 1525 s against 150 (system 102.9, against 94.7 for commit c073abe;
  doc/census.txt), and a two-core run of commit bf9e5f5 passed in 4872 s.
  No cut elsewhere pays for it; the margin is 2.0 CPU-minutes. The
  clean-clone run of commit 5a5c4c7, the same circuits, read 202.6 with
  its compare bench at 8.4 against 5.6, the host 1.5 times slower then.

3. Revision 2 records
=====================

UVLO at 0.05 mV/us
  ``make uvlo-slow`` runs the uvlo bench with its threshold ramps five times
  slower (schematic, nominal devices). The table compares it with the
  bench's own 0.25 mV/us ramp at each corner, and the difference is the
  dynamic part of each threshold that the UVLO budget allows 3 mV for.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Rise at 0.25 mV/us
       - Rise at 0.05 mV/us
       - Fall at 0.25 mV/us
       - Fall at 0.05 mV/us
     * - tt
       - 0.9032 V
       - 0.9014 V
       - 0.8054 V
       - 0.8072 V
     * - slow_cold
       - 0.9032 V
       - 0.9014 V
       - 0.8050 V
       - 0.8069 V
     * - fast_hot
       - 0.9038 V
       - 0.9021 V
       - 0.8013 V
       - 0.8030 V

  The dynamic part is 1.7 to 1.9 mV on both thresholds. The draw at 1.3 V
  is 59 nA at tt, 52 nA at slow_cold and 78 nA at fast_hot, and uvlo_ok
  stays at vstore there.

Bank
  The bank bench (schematic, with the 60 fF pad and the top level's wire
  estimate) gives the figures below. The tuned code is where 1/(omega^2 L)
  with the 136 nH coil falls between codes 0 and 31 in the small-signal run.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Code 0
       - LSB
       - Tuned code
       - Low margin
       - High margin
       - Range margin
       - Lowest off-arm Q
     * - tt
       - 181.4 fF
       - 2.55 fF
       - 16.1
       - 16.1 LSB
       - 14.9 LSB
       - 5.2 LSB
       - 298
     * - slow_cold
       - 182.9 fF
       - 2.86 fF
       - 13.9
       - 13.9 LSB
       - 17.2 LSB
       - 6.8 LSB
       - 284
     * - fast_hot
       - 179.9 fF
       - 2.25 fF
       - 18.9
       - 18.9 LSB
       - 12.1 LSB
       - 1.1 LSB
       - 155

  These figures are from the 1.5 um unit with the schematic rectifier and
  sense detector and a 136 nH coil. With the extracted rectifier, the
  one-stage replica, the 1.6 um unit and 116 nH, code 0 is 215.3 fF at tt and
  the LSB 2.99 fF. The tuned code is 15.2 at tt, 13.0 at slow_cold and 17.9
  at fast_hot, the high margins 15.8, 18.0 and 13.1 LSB, the range margins
  6.1, 6.0 and 2.1 LSB, and the lowest off-arm Q 286, 273 and 150 (bank
  bench, extracted rectifier, schematic bank and sense detector).

  The bank step bench turns the MSB arm off (code 16 to 15) and reads the
  bank's capacitance 200 ns later against 1.2 us later: 0.046 LSB at tt and
  -18 dBm, and 0.050 and 0.045 LSB at slow_cold and -18 and -10 dBm (1.5 um
  unit), and 0.048 and 0.045 LSB at slow_cold with the 1.6 um unit.

Drawn rectifier
  The drawn rectifier alone behind the source, coil and pad, with the bench
  shunt tuned at each corner, delivers 2.70 uA at tt (tuned shunt 64.6 fF),
  2.08 uA at slow_cold (64.2 fF) and 3.43 uA at fast_hot (64.9 fF) into
  1.0 V (rectifier_match, extracted, signoff run of its configuration with a
  140 nH coil). The block is 3857 um2 with 67 fF of extracted wiring. make
  layout takes 0.9 s, and the configuration's signoff run 6 to 10 minutes.

Drawn bank
  The bank is drawn as one array of 1.6 um units, eight columns by four
  rows, inside a ring of 28 dummy units whose plates are both on vss and
  which LVS drops as shorted. The top plates form the rf mesh in
  TopMetal1, which leaves the block on TopMetal2, and each arm's bottom
  plate is one metal5 rectangle that drops to its switch. The block is
  1178 um2 with 75 fF of extracted wiring, DRC is clean and LVS matches
  (signoff run of its configuration). The table gives the bank bench at
  each corner, from the extracted bank and rectifier (signoff sim of the
  bank's configuration, no mismatch). The main configuration's runs at tt
  and slow_cold give the same figures.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Code 0
       - Code 31
       - LSB
       - Tuned code
       - Low margin
       - High margin
       - Range margin
       - Lowest off-arm Q
     * - tt
       - 222.5 fF
       - 316.9 fF
       - 3.05 fF
       - 12.6
       - 12.6 LSB
       - 18.4 LSB
       - 4.8 LSB
       - 306
     * - slow_cold
       - 224.8 fF
       - 329.7 fF
       - 3.39 fF
       - 10.6
       - 10.6 LSB
       - 20.4 LSB
       - 3.6 LSB
       - 296
     * - fast_hot
       - 220.2 fF
       - 304.2 fF
       - 2.71 fF
       - 15.0
       - 15.0 LSB
       - 16.0 LSB
       - 5.3 LSB
       - 180

  Against the schematic with its wire estimates, code 0 rose by 7.2 fF at tt
  (7.6 fF at slow_cold, 6.8 fF at fast_hot) and code 31 by 8.8 fF at every
  corner. The rf node's own wiring to ground is 5.8 fF, 2.2 fF less than the
  8 fF estimate, and 11.0 fF couples rf to the drains in parallel with the
  arms. The drains carry 1.1 fF (arm 0) to 10.0 fF (arm 4) to vss, against
  estimates of 0.5 fF to 5 fF, from the metal5 plates, their sidewall to the
  dummy ring and the switch fingers' metal. The range margin holds at every
  corner, and so do the main configuration's rows at tt, but with the
  116 nH coil the low margin was 10.6 LSB at slow_cold against 12 LSB.
  Each nH of coil moves the tuned node by about 2.3 fF, so the coil was
  lowered to 113 nH, which centres the codes between the slow_cold low
  margin and the fast_hot high margin. The bank bench then gives the
  figures below (signoff sim of the main configuration at each corner,
  extracted bank and rectifier, no mismatch). The lowest off-arm Q is
  unchanged, since the coil does not enter it.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Tuned code
       - Low margin
       - High margin
       - Range margin
     * - tt
       - 14.9
       - 14.9 LSB
       - 16.1 LSB
       - 6.4 LSB
     * - slow_cold
       - 12.7
       - 12.7 LSB
       - 18.3 LSB
       - 5.5 LSB
     * - fast_hot
       - 17.6
       - 17.6 LSB
       - 13.4 LSB
       - 2.5 LSB

  The bank step bench read 0.031 LSB at tt and -18 dBm with the drawn bank
  and the 116 nH coil (signoff sim of the main configuration).

Sense detector
  The one-stage replica (sense_step and sense benches, schematic) gives the
  figures below at each corner's tuned amplitude. It takes 5.2 to 9.3 uW
  from rf while enabled, because its bleed must discharge about 0.8 pF in
  60 ns and the compare block alone puts 345 to 390 fF on vsense with both
  sides tracking. In a scratch run at tt (code 15, 140 nH, no pad) enabling
  it took rf from 0.576 V to 0.548 V, so during a search vsense can sit near
  the bottom of the compare's range. The compare's sampling capacitance is
  the lever for the next revision.

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt, 0.57 V
       - slow_cold, 0.63 V
       - fast_hot, 0.5 V
       - fast_hot, 0.6 V
     * - vsense
       - 220.6 mV
       - 224.8 mV
       - 213.6 mV
       - 316.2 mV
     * - fall time constant
       - 48.0 ns
       - 55.4 ns
       - 43.9 ns
       - 45.3 ns
     * - ripple, peak to peak
       - 0.126 mV
       - 0.093 mV
       - 0.178 mV
       - 0.267 mV
     * - load change, en high to low
       - 0.169 LSB
       - 0.138 LSB
       - 0.217 LSB
       - 0.268 LSB
     * - RF power while enabled
       - 5.63 uW
       - 5.78 uW
       - 5.21 uW
       - 9.27 uW

Start-up from zero
  The startup bench holds vstore at 0.1 V steps from 0.1 V to 0.9 V with the
  logic's reset code (16) at vstore's level and -18 dBm, and prints the
  smallest net current into vstore. Three designs have figures.

  1. The first cut: -16 nA at 0.2 V and -34 nA at 0.4 V at slow_cold, from
     the quasi-static run quoted in the plan's review (R23).
  2. The revised bank with the three-stage start-up rail (section 2): the
     rail's first store did not charge, so the MSB's gate stayed at vstore.
  3. The revised bank without the rail, with the pad, which brings code 0
     closer to the tuned node (rf swings 0.31 to 0.41 V at code 0 against
     0.22 V in the first cut). Schematic rectifier, 136 nH, 0.6 us steps:
     at slow_cold and coil 1.0 the steps read +1410, +853, +416, -37, -98,
     +645, +1108, +1141 and +1061 nA, and at coil 0.9 +57, -34, -66, -144,
     -102, +745, +1309, +1262 and +1070 nA. At fast_hot the smallest was
     +1.65 uA (0.3 V). With the extracted rectifier and 116 nH (0.45 us
     steps) slow_cold gave -128 nA (0.5 V), -154 nA (coil 0.9, 0.4 V) and
     -160 nA (coil 1.1, 0.6 V).

  The dip lies where vstore half turns on the MSB's switch (0.4 V to
  0.5 V), whose arm is then lossy, and at coil 0.9 code 0 is far enough
  from the tuned node that the rectifier delivers only about 8 nA at
  0.3 V. Split by block at 0.3 V, slow_cold and coil 0.9 the rectifier
  delivered 7.7 nA, the UVLO drew 9.6 nA and the bench's bias source about
  19 nA, because its reference is an ideal 10 nA sink that keeps drawing
  at any vstore. A reference limited by vstore, as for the mirror's
  output, would remove most of that 19 nA but change the UVLO's bias, whose
  rows would then need their 30-sample runs again. Keeping the MSB off until
  vstore can drive it fully, or a gate rail from a loaded rf tap, are the
  next designs to try.

  The start-up bench now runs at trtol 1, as the system bench does (the
  code map's default of 7 read about 10% low, section 2). At tt with the
  coil at nominal, the trim and the extracted rectifier, the steps read
  +2507, +1752, +868, +25, +1040, +2087, +2214, +2102 and +1913 nA (signoff
  sim), so the smallest is +25 nA at 0.4 V, where the current was still
  rising by 231 nA between the step's last two windows of 200 RF cycles.
  At fast_hot the smallest was +1.51 uA (0.3 V), against +1.65 uA at
  trtol 7. The slow_cold run at trtol 1 passed the bench's 60-minute limit and
  printed nothing, so its figure is still the one at trtol 7 (-128 nA). The
  limit is now 150 minutes, and the slow_cold and detuned runs at trtol 1
  were not run again.

System runs of the revision
  The clean-clone CI run of this revision (extracted rectifier, 116 nH,
  schematic bank, sense, compare and UVLO) gave 2.05 uA at tt with the coil
  at nominal, frozen at code 15 after 3 trials and 1.88 us, 2.01 to 2.05 uA
  over its three mismatch samples, and 2.85 uA at fast_hot (code 16, 2
  trials, 1.49 us). The held start level stayed within 0.015 mV of vsense
  and no clk_g edge passed while uvlo_ok was low. A plain ngspice run of the
  same deck at slow_cold with the coil at 0.9 froze at code 20 after 5
  trials and delivered 0.844 uA, under the 0.9 uA of the detuned row.

  A later clean-clone CI run of the same revision ended after 5625 s. It met
  delivered at every corner and missed two rows outside the pending list:
  idle_clock_locked (2 rises at tt, see the clock gate in section 2) and
  detuned at slow_cold with the coil at 1.1, where the climb froze at the
  start code and the front end delivered -0.047 uA.

System runs with the drawn bank
  With the drawn bank, the 113 nH coil and the compare's boost split, the
  system bench gave the figures below (signoff sim at each corner, coil at
  nominal, -18 dBm, no mismatch, extracted rectifier and bank). Runs of the
  same deck with the previous hold capacitor split froze at the same codes
  with the same currents to four digits. CPU times are for one thread with
  other runs on the machine.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Delivered
       - Frozen code
       - Trials
       - Calibration
       - Held start error
       - CPU
     * - tt
       - 1.954 uA
       - 14
       - 4
       - 2.28 us
       - 0.043 mV
       - 43 min
     * - slow_cold
       - 1.184 uA
       - 12
       - 6
       - 3.09 us
       - 0.014 mV
       - 46 min
     * - fast_hot
       - 2.778 uA
       - 16
       - 2
       - 1.49 us
       - 0.051 mV
       - 31 min

  With the coil at 1.1 at slow_cold the same design climbed from the start
  code to code 5 in 13 trials and delivered 1.561 uA, calibrated in
  5.90 us (signoff sim, 72 CPU-minutes). The clean-clone CI run of the
  design gave the other detuned runs: 1.525 uA and 2.266 uA at tt (coil 0.9
  and 1.1, codes 22 and 6), 2.452 uA and 2.973 uA at fast_hot (codes 25 and
  8), and 0.722 uA at slow_cold with the coil at 0.9 (code 20, 5 trials),
  under the 0.9 uA of the detuned row. Its three mismatch samples at tt gave
  1.891 to 1.941 uA. Its run at slow_cold with the coil at 1.1 and its
  stretch run at -10 dBm printed no current, from the picosecond window
  fault above, which was corrected before the signoff sim run quoted here.
Code map at slow_cold
  The codemap bench holds the whole front end at one code with sense_en and
  run high, reads vsense over 200 RF cycles, then drops both as at the
  freeze and reads the delivered current 0.5 us and 200 cycles later. Its
  first version read the current with the replica still enabled, which
  took 0.8 to 1.0 uA of it (code 4 at coil 1.1 gave 0.51 uA enabled and
  1.49 uA disabled). Code 20 at coil 0.9 read 0.561 uA with the freeze at
  0.8 us and 0.562 uA with it at 2.0 us, so the runs are settled. The runs below were made once
  with signoff sim outside CI at slow_cold and -18 dBm with the extracted
  rectifier, not through make codemap, and cover only the codes shown.

  With the coil at 1.1 (116 nH nominal, schematic bank) the best code is 4
  or 5. vsense falls to 18 mV at the start code 16, because the rf node is
  far from tuned there, and the compare block of that revision did not
  decide at all below about 30 mV (compare bench at slow_cold). This is why
  the climb froze at the start code in CI.

  .. list-table::
     :header-rows: 1

     * - Code
       - 3
       - 4
       - 5
       - 6
       - 8
       - 10
       - 12
       - 14
       - 15
       - 16
       - 17
     * - vsense
       - 187.1 mV
       - 190.6 mV
       - 190.4 mV
       - 187.4 mV
       - 168.0 mV
       - 136.4 mV
       - 91.0 mV
       - 52.0 mV
       - 38.2 mV
       - 18.3 mV
       - 11.9 mV
     * - Delivered
       - 1.367 uA
       - 1.489 uA
       - 1.497 uA
       -
       -
       -
       -
       -
       -
       -
       -

  The vsense levels of codes 6 to 17 come from the first version of the
  bench, whose currents are not delivered figures and are left out. All
  of these runs, and those at coil 0.9 below, were made at ngspice's
  default trtol of 7 and read about 10% low (section 2, code map read low).

  With the coil at 0.9 (113 nH nominal, drawn bank) the best code is 18 or
  19 with 0.632 uA, so no code meets the 0.9 uA of the detuned row there.
  The lower coil that the extracted rectifier's load on rf forced (section
  2) is the cause: the rectifier alone behind a tuned shunt gives 1.87 uA at
  coil 1.1 against 1.58 uA at 1.0 (rectifier_match, 116 nH nominal), so the
  match wants more inductance, not less.

  .. list-table::
     :header-rows: 1

     * - Code
       - 17
       - 18
       - 19
       - 20
     * - vsense
       - 155.4 mV
       - 157.5 mV
       - 157.2 mV
       - 152.6 mV
     * - Delivered
       - 0.581 uA
       - 0.631 uA
       - 0.632 uA
       - 0.561 uA

Detuned attempts
  1. The first cut froze at the start code at slow_cold (0.54 uA at coil
     1.0, -0.06 uA at coil 1.1), from the held start level (R13, R22).
  2. Revision 2 with the five-clock start track and the one-stage replica
     froze at code 20 at coil 0.9 (0.844 uA) and at the start code at coil
     1.1 (-0.047 uA), where vsense was below the compare's range.
  3. The compare's hold capacitors now sit mostly on boost, so that the
     pair decides from 20 mV of vsense (compare bench below). The climb
     at coil 1.1 then reached code 5 with 1.561 uA at slow_cold. At coil
     0.9 the system run froze at code 20 with 0.722 uA. The code map's best
     there (0.632 uA at code 19) was made at trtol 7, which reads about 10%
     low, so even a best code about 10% above it stays under 0.9 uA; the
     row stays open until the rectifier's pump capacitors are turned over
     and the coil raised.
  4. The node re-budgeted for a 125 nH coil (node capacitance and coil,
     below): the system run at slow_cold with the coil at 0.9 froze at
     code 19 with 1.013 uA (signoff sim, extracted rectifier and bank),
     over the 0.9 uA of the row.
  5. The climb's retry, on the 122 nH node at a 10 ps step: the nominal
     run and three mismatch samples froze at the peak code 20 (0.909 uA;
     0.897, 0.889 and 0.928 uA), as the climb without the retry did, so
     mismatch alone takes two samples under the row (make step-error's
     settings, signoff sim, extracted rectifier, bank and sense detector).
  6. The coil at 125 nH: 1.019 uA at its peak code 18 (code map at the
     fine step), but the bank's margin above code 0 falls to 10.1 LSB at
     slow_cold against R8's 12 (bank bench, signoff sim).
  7. Less draw from vstore: at code 19 the UVLO draws 26.3 nA and the
     bench's bias 20.1 nA (a probed copy of the code map deck, 40 ps, not
     kept); halving the UVLO's divider would add about 1.1%, under the
     2.3% mismatch spread at one sigma, so it was not built.

  The row is out of reach at the fine step on this node
  (``signoff/pending``, detuned_fine_step).

Compare at low vsense
  An earlier staircase version of the compare bench, since replaced by the
  bench of the next record, was run once outside CI as a plain ngspice deck with the kit's corner models
  on the schematic block, with no mismatch. It found the trip point of a
  step about a held level and timed the decision. With the hold capacitors mostly on boost it gave
  the figures below. The previous split found no trip point at 30 mV at
  slow_cold and 1.0 V. At 20 mV and 0.78 V the decision takes 41 ns, over
  the 20 ns that the plan asks for inside the 0.2 V to 0.6 V range but
  well inside the strobe's 100 ns.

  .. list-table::
     :header-rows: 1

     * - Corner and vstore
       - vsense
       - Trip point above a tie
       - Decision time
     * - slow_cold, 1.0 V
       - 20 mV
       - 0.55 mV
       - 9.6 ns
     * - slow_cold, 1.0 V
       - 0.4 V
       - 0.35 mV
       - 3.1 ns
     * - slow_cold, 0.78 V
       - 20 mV
       - 0.45 mV
       - 41 ns
     * - slow_cold, 0.78 V
       - 0.6 V
       - 0.15 mV
       - 7.4 ns
     * - tt, 1.0 V
       - 0.3 V
       - 0.35 mV
       - 2.6 ns
     * - fast_hot, 1.3 V
       - 20 mV
       - 4.45 mV
       - 2.7 ns
     * - fast_hot, 1.3 V
       - 0.6 V
       - 0.35 mV
       - 1.4 ns

Compare bench at vctl
  The figures of this record were made before the offset trim and with the
  bench's earlier held ages; the trim's record below replaces them.
  tb/compare.sp is now a bench of the sign-off configuration. It holds
  vstore at vctl, drives vsense through the sense detector's output network
  (its bleed as the source resistance, its hold capacitor and both filter
  sections, from the kit's devices), and runs the logic's sequence: a start
  track, a step of -1.5 mV, +1.5 mV and -1.5 mV, a tie, a 3 mV step tracked
  for one clock, and a tie on the tracked level. It then finds the trip
  point of the first trial after the start track by bisection to 0.125 mV,
  and estimates the sampling noise from .noise with both switches closed
  (the input pair's noise while the latch decides is not in it). The runs
  below are signoff sim runs at each corner with no mismatch, on the
  schematic block. Every decision was right except the +1.45 mV step at
  fast_hot and 0.2 V (design failures, section 2).

  .. list-table::
     :header-rows: 1

     * - Corner and vstore
       - vsense
       - Trip point above a tie
       - Tracking error after one clock
       - Decision time
       - Sampling noise
     * - tt, 1.0 V
       - 0.2 V
       - 0.44 mV
       - 0.010 mV
       - 3.0 ns
       - 0.27 mV
     * - tt, 1.0 V
       - 0.4 V
       - 0.31 mV
       - 0.090 mV
       - 2.6 ns
       - 0.27 mV
     * - tt, 1.0 V
       - 0.6 V
       - 0.19 mV
       - 0.207 mV
       - 2.5 ns
       - 0.31 mV
     * - slow_cold, 0.78 V
       - 0.2 V
       - 0.31 mV
       - 0.007 mV
       - 8.4 ns
       - 0.25 mV
     * - slow_cold, 0.78 V
       - 0.4 V
       - 0.19 mV
       - 1.253 mV
       - 7.5 ns
       - 0.26 mV
     * - slow_cold, 0.78 V
       - 0.6 V
       - 0.19 mV
       - 0.331 mV
       - 7.6 ns
       - 0.30 mV
     * - fast_hot, 1.3 V
       - 0.2 V
       - 1.31 mV
       - 0.060 mV
       - none (+1.45 mV read not better)
       - 0.29 mV
     * - fast_hot, 1.3 V
       - 0.4 V
       - 0.81 mV
       - 0.063 mV
       - 1.6 ns
       - 0.30 mV
     * - fast_hot, 1.3 V
       - 0.6 V
       - 0.44 mV
       - 0.070 mV
       - 1.4 ns
       - 0.31 mV

  The sampling noise is the integrated noise on one side times the square
  root of two, since the two sides sample at different instants. Thirty
  mismatch samples at tt with vsense at 0.4 V (signoff sim, schematic block)
  put the trip points between -4.6 mV and +6.1 mV, a sigma of 2.54 mV, and
  a tie read better in 15 of them. With the noise draw added the row reads
  7.7 mV at 3 sigma against 1.5 mV, no better than the first cut's 7.6 mV.
  Sizing would need about 26 times the pair's and the latch's area to close
  it, so the offset trim is needed (R15), and until it is built the compare
  rows that miss stand in signoff/pending.

Code map at coil 1.0, trtol 1
  make codemap's script (tools/codemap.tcl tt 1.0) ran the whole front end
  at tt with the coil at nominal and -18 dBm at codes 10 to 20, and
  signoff sim ran codes 10 to 15 at slow_cold, both with the extracted
  rectifier and bank, 113 nH and the code map at trtol 1. fast_hot, the
  detuned coils and the codes 7 to 9 at slow_cold were not run.

  .. list-table::
     :header-rows: 1

     * - Code
       - tt, delivered
       - tt, vsense
       - slow_cold, delivered
       - slow_cold, vsense
     * - 10
       - 1.564 uA
       - 184.19 mV
       - 1.066 uA
       - 175.88 mV
     * - 11
       - 1.711 uA
       - 187.98 mV
       - 1.142 uA
       - 178.32 mV
     * - 12
       - 1.842 uA
       - 191.15 mV
       - 1.179 uA
       - 179.24 mV
     * - 13
       - 1.918 uA
       - 192.81 mV
       - 1.142 uA
       - 177.43 mV
     * - 14
       - 1.951 uA
       - 193.31 mV
       - 1.037 uA
       - 172.92 mV
     * - 15
       - 1.935 uA
       - 192.66 mV
       - 0.915 uA
       - 167.43 mV
     * - 16
       - 1.773 uA
       - 187.96 mV
       -
       -
     * - 17
       - 1.627 uA
       - 183.60 mV
       -
       -
     * - 18
       - 1.409 uA
       - 176.77 mV
       -
       -
     * - 19
       - 1.236 uA
       - 170.93 mV
       -
       -
     * - 20
       - 0.854 uA
       - 156.22 mV
       -
       -

  The peaks lie at code 14 at tt and code 12 at slow_cold, where the system
  runs froze (1.954 and 1.184 uA). At tt only code 20 delivers under
  1.1 uA, and its step towards code 19 is 14.71 mV. At slow_cold codes 10,
  14 and 15 deliver under 1.1 uA, with steps of 2.45, 4.52 and 5.48 mV
  towards their better neighbours, so the error limit from these runs is
  2.45 mV (code 10), against the compare's 7.7 mV at 3 sigma. Near a peak
  the step is well under a millivolt (0.49 mV from 13 to 14 at tt), but
  those codes deliver over the floor. The limit over all corners and coils
  is not measured yet, so the compare bench keeps 1.5 mV.

  make codemap's script (tools/codemap.tcl fast_hot 1.0) then ran fast_hot
  with the coil at nominal at codes 13 to 23 (extracted rectifier and bank,
  trtol 1). The bank bench put the tuned code at 17.6 there.

  .. list-table::
     :header-rows: 1

     * - Code
       - Delivered
       - vsense
     * - 13
       - 2.541 uA
       - 197.62 mV
     * - 14
       - 2.662 uA
       - 199.68 mV
     * - 15
       - 2.723 uA
       - 200.63 mV
     * - 16
       - 2.779 uA
       - 201.30 mV
     * - 17
       - 2.754 uA
       - 200.62 mV
     * - 18
       - 2.687 uA
       - 199.06 mV
     * - 19
       - 2.618 uA
       - 197.57 mV
     * - 20
       - 2.413 uA
       - 193.16 mV
     * - 21
       - 2.269 uA
       - 190.07 mV
     * - 22
       - 2.087 uA
       - 185.88 mV
     * - 23
       - 1.939 uA
       - 182.41 mV

  The peak is code 16, where the system run froze (2.778 uA), and every
  code of the map delivers over 1.1 uA, so fast_hot at nominal sets no
  error limit. The first run of the script stopped on the bank bench's
  exit status, because signoff sim exits 1 when any row misses, here
  bank_off_q at fast_hot, which the configuration judges only at
  slow_cold. The script now reads the figures whatever the exit status and
  fails only on a run that printed none.

Compare offset trim
  Sizing could not reach the compare error limit, so the StrongARM has a
  five-bit trim. It is made of 31 gate-capacitor units (sg13_lv_nmos,
  0.15 um by 0.13 um) in binary groups on the pair's drains p and q, each
  group switched by a line that the logic drives from vstore. A unit adds its gate
  capacitance while its line is low, when its channel inverts under the
  precharged drain. Code c puts c units on p and 31 - c on q, so a higher
  code slows the live side and moves the trip point up. The two boost
  capacitors are now equal. The tie skew is one trim code, which the logic
  adds after its search, so the search never sees it.

  The logic searches the code from bit 4 down before the climb, three
  clocks a bit (held side sampled, strobe, decision), with the level held
  from the start track on both sides, and keeps a bit when the tie still
  reads better. The search adds 13 clocks (1.3 us) to every system run. The
  compare bench runs the same search in five passes before its trials.

  The table gives the trip point's step per code and the trim's range at
  vsense 0.4 V (signoff sim at codes 0, 16 and 31, no mismatch, schematic
  block, the bench's earlier held ages).

  .. list-table::
     :header-rows: 1

     * - Corner and vstore
       - Trip point at code 0
       - Trip point at code 31
       - Step per code
     * - tt, 1.0 V
       - -8.19 mV
       - +8.19 mV
       - 0.53 mV
     * - slow_cold, 0.78 V
       - -2.69 mV
       - +2.69 mV
       - 0.17 mV
     * - fast_hot, 1.3 V
       - -14.56 mV
       - +15.19 mV
       - 0.96 mV

  At slow_cold the units are inverted only while the drain stays above
  their threshold, for the first part of the drain's fall, so the range
  there is +-2.7 mV, about one sigma of the mismatch measured at tt. No row
  judges mismatch at slow_cold; this is a limitation of the trim as built.

  With the trim and the bench at the logic's held ages, every decision at
  the error limit reads right at the three corners and levels (signoff sim,
  no mismatch, schematic block, the search ending at code 16 each time).

  .. list-table::
     :header-rows: 1

     * - Corner and vstore
       - vsense
       - Trip point above a tie
       - Tracking error after one clock
       - Decision time
     * - tt, 1.0 V
       - 0.2 V
       - 0.19 mV
       - 0.050 mV
       - 3.0 ns
     * - tt, 1.0 V
       - 0.4 V
       - 0.19 mV
       - 0.123 mV
       - 2.6 ns
     * - tt, 1.0 V
       - 0.6 V
       - 0.19 mV
       - 0.239 mV
       - 2.5 ns
     * - slow_cold, 0.78 V
       - 0.2 V
       - 0.06 mV
       - 0.055 mV
       - 8.4 ns
     * - slow_cold, 0.78 V
       - 0.4 V
       - 0.06 mV
       - 1.527 mV
       - 7.5 ns
     * - slow_cold, 0.78 V
       - 0.6 V
       - 0.06 mV
       - 0.368 mV
       - 7.5 ns
     * - fast_hot, 1.3 V
       - 0.2 V
       - 0.69 mV
       - 0.255 mV
       - 2.0 ns
     * - fast_hot, 1.3 V
       - 0.4 V
       - 0.44 mV
       - 0.177 mV
       - 1.6 ns
     * - fast_hot, 1.3 V
       - 0.6 V
       - 0.19 mV
       - 0.140 mV
       - 1.4 ns

  The tracking error at slow_cold is the switch's settling (section 2,
  track switch at 0.78 V) and stays unmet.

  Thirty mismatch samples at tt with vsense at 0.4 V (signoff sim,
  schematic block) searched trim codes from 5 to 27 and left trip points
  from 0.06 to 0.81 mV above a tie. Every sample read the +1.5 mV step
  better and the -1.5 mV step and both ties not better. With the seeded
  draw of the sampling noise estimate added, the errors have a mean of
  0.28 mV and a sigma of 0.33 mV, so the row reads 1.27 mV at 3 sigma
  against 1.5 mV, from 7.7 mV without the trim. The search's own decisions
  are taken without noise, so a noisy last bit, which can leave the code
  one step off, is not in this figure. One of the thirty samples first
  stopped with "timestep too small" at a strobe edge in a trip pass near
  the trip point with a 2 ns step limit; with a 1 ns limit on the trim and
  trip passes all thirty ran.

Compare at the retry's trim
  ``make compare-retry`` runs the compare bench with its trials at the
  trim of the climb's retry, two codes under the skewed one, with vsense
  at 0.2 V, at each corner's control level and at 1.0 V, the storage level
  of the system bench (signoff sim, schematic block, no mismatch). The
  trim search ended at code 15 every time, so the trials ran at code 14.
  Both ties read better and both -1.26 mV steps not better at every point.
  The table gives the trip point against a tie, with the skewed trim's
  from the same search.

  .. list-table::
     :header-rows: 1

     * - Corner and vstore
       - Skewed trim, code 16
       - Retry's trim, code 14
     * - slow_cold, 0.78 V
       - +0.06 mV
       - -0.19 mV
     * - slow_cold, 1.0 V
       - +0.19 mV
       - -0.44 mV
     * - tt, 1.0 V
       - +0.19 mV
       - -0.56 mV
     * - fast_hot, 1.0 V
       - +0.19 mV
       - -0.94 mV
     * - fast_hot, 1.3 V
       - +0.44 mV
       - -1.06 mV

  The retry therefore reads a fall of up to 0.44 mV as better at slow_cold
  and up to 0.94 mV at fast_hot in the system bench, so its pull towards
  the upper code scales with the trim step, five times larger at fast_hot
  than at slow_cold and 0.78 V.

System runs with the trim
  The trim search runs in every system run before the climb. The table
  gives the runs made while the trim was built (signoff sim at one corner,
  coil at nominal, -18 dBm, no mismatch, extracted rectifier and bank).
  CPU times are for one thread, with up to ten other runs sharing the
  machine's eight cores.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Delivered
       - Frozen code
       - Trials
       - Trim code
       - Calibration
       - Held start error
       - CPU
     * - tt
       - 1.956 uA
       - 14
       - 4
       - 16
       - 3.59 us
       - 0.045 mV
       - 68 min
     * - fast_hot
       - 2.769 uA
       - 16
       - 2
       - 16
       - 2.79 us
       - 0.069 mV
       - 47 min

  Both froze at the codes of the runs without the trim, 1.3 us later, and
  counted as many clk_g rises as logic clocks (36 and 28) with none while
  uvlo_ok was low. The slow_cold runs were stopped before their end, when
  the clean-clone CI run needed the cores. That CI run and the CI run of
  the same commits did not end within CI's time limit, so no slow_cold
  figure with the trim came from them.

  A change that moved the sense detector's hold and filter into a
  subcircuit of their own, so that the compare bench could share them,
  left the devices as they were but changed the order of the nodes, and
  the system bench's operating point at slow_cold then failed (gmin and
  source stepping, then the transient operating point, "timestep too
  small" at a dac_bridge output) in all three slow_cold runs of a CI run.
  The change was reverted, and the compare bench keeps its copy of the
  network's values.

System runs with trapezoidal integration
  The runs below are of the design with the trim, with the system bench
  integrating by the trapezoidal rule (section 2, CI time with the trim),
  before KLU was added (signoff sim at one corner and point, no mismatch,
  -18 dBm unless named, extracted rectifier and bank). CPU times are for one
  thread, with up to thirteen other runs sharing the machine's eight cores.
  Gear figures are those of the runs above and of the clean-clone CI run of
  commit f26a1dd (tt, coil 0.9).

  .. list-table::
     :header-rows: 1

     * - Corner, coil
       - Delivered
       - Gear
       - Frozen code
       - Trials
       - Trim code
       - Calibration
       - Held start error
       - CPU
     * - tt, 1.0
       - 2.001 uA
       - 1.956 uA
       - 14
       - 4
       - 16
       - 3.59 us
       - 0.044 mV
       - 48 min
     * - fast_hot, 1.0
       - 2.822 uA
       - 2.769 uA
       - 16
       - 2
       - 16
       - 2.79 us
       - 0.068 mV
       - 40 min
     * - tt, 0.9
       - 1.574 uA
       - 1.538 uA
       - 23
       - 8
       - 16
       - 5.19 us
       - 0.013 mV
       - 50 min
     * - tt, 1.0, -10 dBm
       - 17.34 uA
       -
       - 12
       - 6
       - 16
       - 4.39 us
       - 0.143 mV
       - 50 min
     * - slow_cold, 1.0
       - 1.221 uA
       - 1.184 uA, before the trim
       - 12
       - 6
       - 16
       - 4.39 us
       - 0.003 mV
       - 76 min
     * - fast_hot, 0.9
       - 2.512 uA
       - 2.452 uA at code 25, before the trim
       - 26
       - 11
       - 16
       - 6.40 us
       - 0.059 mV
       - 77 min

  Every run froze at the code that the Gear run froze at, counted as many
  clk_g rises as logic clocks, and none while uvlo_ok was low. The -10 dBm
  run gives 17.3% efficiency against the stretch figure of 30%; no earlier
  -10 dBm system run in these notes printed a figure. In the tt and fast_hot runs the
  delivered current read 0.2 us after the freeze was 1.1% under the figure
  read 0.5 us after it, and 0.35 us after it 0.3% under, so the bench keeps
  its 0.5 us. The slow_cold and fast_hot coil 0.9 runs shared the machine
  with a clean-clone CI run for their last hour and a half, about 22 jobs
  on eight cores, and read 14.4 CPU-minutes per simulated microsecond
  against 10.7 for the tt run. In the CI run itself (13 system runs and a
  few others on the same cores) the same decks took 9.0 CPU-minutes a
  microsecond at tt, 9.2 at fast_hot and 9.2 to 9.3 at slow_cold, so the
  difference came from the heavier sharing, not from the corner. A short
  change that took Gear at slow_cold on the strength of the first figures
  was reverted for that reason. CPU times in these notes are only compared
  between runs that shared the machine alike.

Search logic through the stock flow
  make flow-figures runs the kit's stock OpenROAD flow on zarect_search
  (SystemVerilog read by slang, both Liberty corners repaired, 100 ns clock,
  0.5 ns uncertainty, 20% port budgets, 5% derate) and then times the
  routed design one corner at a time with its extracted parasitics. It
  gave 77.45 ns of setup slack (slow, 1.08 V, 125 C), 0.072 ns of hold slack
  (fast, 1.32 V, -40 C) and no violation after detailed routing, with 331
  cells (35 of them registers) in 5164 um2, fill aside. The platform's own routing tracks miss
  the cells' pin grid, and the first run spent 17 minutes in global
  routing; with tracks of 0.48 um by 0.42 um on Metal1 to Metal5 and a
  layer adjustment of 0.3 it took 87 s on the shared machine. The flow is the
  command bench flow of signoff/zarect.toml, whose rows flow_setup,
  flow_hold and flow_route it meets with the same figures (signoff sim from
  an empty build/flow and an empty HOME, 4.4 minutes of wall-clock time,
  3.8 minutes of CPU).

Real-number model
  model/zarect_model.sv holds the stage equations of model/fit.tcl, the
  Dickson chain, the replica, the bank with its switches' gate drive from
  vstore, and the L-match solved for the rf amplitude by bisection. It runs
  the product logic against a compare with the offset, the trim search and
  the skew, sweeps all 32 codes, and integrates the charging step from zero.
  On the parameters typed in for the logic bench at tt (the fit tests'
  diode, Is 1.922 nA, N 1.15, Rsh 126.4 Mohm, and the drawn bank's tt code 0
  and LSB) it froze at code 14 after 4 trials, the best code of its own
  sweep, and delivered 3.715 uA (make model), about twice the transistors'
  1.95 uA at tt. The diode there is not a fitted tt diode, so the figure
  judges nothing. The model's coil 0.9 and 1.1 cases
  froze at codes 23 and 6, where the transistor runs at tt froze at 23 and 7
  (clean-clone CI run of commit d69f995).

Model bench
  The bench model (tools/model_bench.tcl) sweeps each of the rectifier's six
  diodes in place, in its own copy of the cell with the other five holding
  no voltage, and fits Is, N and Rsh to their geometric mean, because
  diodes in series carrying one current act as one diode with the
  geometric-mean Is. A sweep of the whole chain from vstore was tried first
  and gave no single diode, because beyond 0.1 V on each diode the inner nodes'
  junctions to the substrate carried most of the current. The bank's C and Q
  per code come from 32 AC points at 915 MHz (bank, disabled replica and the
  10 fF wire estimate on rf). The fitted diode was 105 pA, N 1.122 and
  1375 Mohm at tt, 1.86 pA, N 1.077 at slow_cold and 5.68 nA, N 1.220 at
  fast_hot (signoff sim, extracted rectifier and bank). The model froze at
  the best code of its own sweep at every corner with the coil at nominal
  (codes 14, 12 and 16, the code map's best codes), and at codes 23 and 6
  with the coil at 0.9 and 1.1 at tt.

  Against the front end held at its code (the code map's circuit, averaged
  over 200 RF cycles from 0.5 us) the model reads high: +32.5% at tt and
  +53.5% at slow_cold at -18 dBm, +85.0% at tt at -20 dBm, and +21.5% and
  +45.3% at fast_hot. At slow_cold and -20 dBm the front end delivers
  -21 nA, so that point has no error figure and the bench stops there. A
  2.5 us run at tt read the bench's 0.72 us figure 1.4% low against its
  last window. One Is for all six diodes, the pump capacitors' division and
  the diodes' own capacitance, which the model leaves out, and a forward
  window that reaches moderate inversion (21 uA at 0.3 V) are the likely
  causes of the error, and model_error stays in signoff/pending.

Logic current from the routed netlist
  tools/gate_netlist.tcl writes the flow's routed netlist (361 cells, 35
  registers and 92 hold buffers) as a subcircuit on the kit's cell SPICE,
  with each net's routed capacitance from the SPEF. tools/logic_leak.tcl
  solves every cell at switch level from its pin levels in an Icarus run of
  the netlist flattened onto the Liberty's functions (tools/logic_states_tb.sv,
  reset, then a climb in which every trial reads not better, which freezes
  at code 15 and trim code 1), and sums each leak path's devices. The
  leakage equivalent keeps the four kinds that carry about 98% of it: off
  devices with the supply across them and on devices whose gate oxide sees
  the supply, each at the minimum length and at the hold buffers' 0.5 um,
  because the long devices leak more for their width. The table gives the
  netlist and the equivalent at vctl (logic_leak, operating points, in the
  clean-clone CI run of commit 5fa9b37, schematic cells with routed wiring).

  .. list-table::
     :header-rows: 1

     * - Corner, vctl
       - Reset, netlist
       - Reset, equivalent
       - Frozen, netlist
       - Frozen, equivalent
     * - tt, 1.0 V
       - 42.34 nA
       - 41.80 nA (-1.29%)
       - 43.19 nA
       - 42.94 nA (-0.58%)
     * - slow_cold, 0.78 V
       - 1.461 nA
       - 1.428 nA (-2.21%)
       - 1.440 nA
       - 1.414 nA (-1.76%)
     * - fast_hot, 1.3 V
       - 1828 nA
       - 1814 nA (-0.76%)
       - 1894 nA
       - 1889 nA (-0.25%)

  At vstore 1.0 V the frozen equivalent draws 1.44 uA at fast_hot
  (operating point of the equivalent alone), and the system runs there
  deliver 1.41 uA less than before it was added: 1.434 uA at code 16
  against 2.842 uA, and 1.111 uA with the coil at 0.9 against 2.518 uA.
  The logic's leakage at 70 C is now the largest draw on the frozen front
  end at fast_hot. At tt the runs deliver 43 nA less and at slow_cold
  3.6 nA less. The idle bench reads 98.3 nA at tt, 42.7 nA of it the
  logic's, with the last of three samples 0.65% from the settled draw.

  make logic-clocked clocks the netlist from its release through a climb
  of five trim decisions and three trials (code 15 to 17, 33 clocks),
  fed from ideal sources at vctl, with the clock gate and estimated loads
  of the next stages on its outputs. The runs below use the deck's setting,
  the trapezoidal rule at trtol 1, reltol 1e-4 and a 1 ns step limit
  (signoff sim, one thread each, schematic cells with routed wiring).

  .. list-table::
     :header-rows: 1

     * - Corner, vctl
       - Release to freeze
       - Mean current
       - Charge a clock
       - CPU
     * - tt, 1.0 V
       - 3.289 us
       - 14.69 uA
       - 1.464 pC
       - 1710 s
     * - slow_cold, 0.78 V
       - 3.293 us
       - 10.92 uA
       - 1.090 pC
       - 3060 s
     * - fast_hot, 1.3 V
       - 3.288 us
       - 22.30 uA
       - 2.222 pC
       - 1563 s

  At reltol 1e-3 and a 5 ns limit tt read 14.71 uA (+0.14%) and slow_cold
  10.92 uA (-0.04%), and with abstol 1e-8 and vntol 1e-4 added fast_hot read
  22.45 uA (+0.7%). With its flip-flops held in reset and its clock tree
  running, the netlist drew 9.8 uA at tt, so the clock tree and the
  registers' clock pins take about two thirds of the calibration's logic
  current. It is seven times what the frozen front end delivers at tt.

Storage capacitor
  A patch carries the calibration on its storage capacitor alone. From the
  release, vstore may fall by the UVLO's smallest hysteresis (97.2 mV over
  the three corners and 30 samples) less 20 mV of margin, 77.2 mV. The
  charge that the calibration takes is the logic's clocked current plus
  the front end's net draw (the system bench's cal_iout_ua) over the
  calibration time, for every system run of the clean-clone CI run of
  commit 5fa9b37. The logic's figure is taken at vctl, which is above the
  calibration's 0.80 to 0.94 V at tt and fast_hot, and at slow_cold it is
  scaled from 0.78 V to 0.94 V with the charge a clock, an estimate. At
  fast_hot the frozen equivalent's 1.44 uA is also inside cal_iout_ua, so
  that corner counts the logic's leakage twice.

  .. list-table::
     :header-rows: 1

     * - Corner, coil
       - Calibration
       - Logic
       - Front end
       - Charge
       - Capacitance
     * - tt, 1.1
       - 6.49 us
       - 14.69 uA
       - -1.30 uA
       - 103.8 pC
       - 1.34 nF
     * - slow_cold, 1.1
       - 6.90 us
       - 13.16 uA (10.92 uA at 0.78 V)
       - -1.49 uA
       - 101.0 pC
       - 1.31 nF
     * - fast_hot, 0.9
       - 6.50 us
       - 22.30 uA
       - -2.57 uA
       - 161.6 pC
       - 2.09 nF

  The datasheet states 2.2 nF. On it the model's charging step, which
  follows the storage node from the release to the freeze with the
  logic's clocked current at each corner (model bench, same CI run), keeps
  the lowest vstore 30 mV above the falling threshold at fast_hot with the
  coil at 0.9 and 55 to 77 mV above it elsewhere. The model leaves out the
  compare block's draw, which the transistor figures above include. With
  2.2 nF the start from zero takes 7.9 ms at tt with the coil at nominal
  (model), and no bench runs the calibration on the capacitor itself.

System bench settled
  ``make system-settled`` runs the system bench (tb/system_settled.sp, the
  system deck's circuit line for line) at each corner with the coil at 1.0
  and -18 dBm, and after the bench's own measurement runs on by two
  spacings of 0.45 us and reads two more windows in the bench's way (two
  clock periods of the current averaged over one RF cycle). The table gives
  the bench's own figure, 0.8 us after the freeze, the settled value that
  tools/settle.tcl fits to the three windows, the bench figure's offset
  from it and the fitted time constant (signoff sim, extracted rectifier
  and bank, schematic sense, compare, UVLO and supply switch, with the
  logic's frozen leakage equivalent, start code 12). Every run froze at the
  code, trials and trim code of the system bench's clean-clone CI run of
  commit 43f9eed.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Windows
       - Settled
       - Bench figure
       - Time constant
     * - tt, code 13
       - 2.11846, 2.12343, 2.12573 uA
       - 2.12771 uA
       - -0.43%
       - 0.58 us
     * - slow_cold, code 11
       - 1.43493, 1.43985, 1.44209 uA
       - 1.44396 uA
       - -0.63%
       - 0.57 us
     * - fast_hot, code 15
       - 1.45317, 1.4577, 1.45985 uA
       - 1.46179 uA
       - -0.59%
       - 0.60 us

  The bench's figure is therefore settled to within 0.63% at every corner
  with the coil at nominal, and reads low. The detuned coils were not run
  on. The bench read its figure 1.25 us after the freeze before, 0.20% to
  0.29% short in these runs (the second window), and 0.8 us saves 0.45 us
  of each of the 13 system runs in CI, about 7% of their CPU. At 0.35 us,
  as the bench read it earlier still, the figure was 1.3% to 2.0% short
  (section 2, system delivered current read before it settled). Each
  settled run took 353 to 453 CPU-seconds with eight simulations on the
  eight cores, so the record is kept out of CI.

Settled front end for the model
  ``make front-end-levels`` runs the model bench's front end (the code
  map's circuit at the model's code, extracted rectifier and bank,
  schematic sense, compare and UVLO, trapezoidal rule at a held 15 ps)
  from a cold start for 7 us at each corner and at -20 and -18 dBm, and
  writes every inner node of the rectifier, the bank and the replica (26
  nodes: stores, pump plates, off drains, the replica's hold and filter),
  averaged over its last 200 RF cycles, into tb/front_end_levels.txt. Its
  three windows end at 6.1, 6.55 and 7.0 us. The judged runs of the model
  bench start from those levels with sense_en and run low, and read their
  windows at 0.25, 0.70 and 1.15 us. The table gives both (signoff sim at
  coil 1.0, nine simulations on the eight cores).

  .. list-table::
     :header-rows: 1

     * - Point
       - Record windows
       - Judged windows
       - Settled
       - Model
       - Error
     * - tt, -18 dBm, code 14
       - 2.00314, 2.00323, 2.00330 uA
       - 2.00394, 2.00358, 2.00346 uA
       - 2.00340 uA
       - 2.049 uA
       - +2.28%
     * - tt, -20 dBm, code 14
       - 0.517609, 0.517663, 0.517705 uA
       - 0.518409, 0.517836, 0.517684 uA
       - 0.517629 uA
       - 0.545 uA
       - +5.29%
     * - slow_cold, -18 dBm, code 12
       - 1.22111, 1.22118, 1.22124 uA
       - 1.22184, 1.22131, 1.22134 uA
       - 1.22134 uA (flat)
       - 1.246 uA
       - +2.02%
     * - slow_cold, -20 dBm, code 12
       - 89.677, 89.716, 89.746 nA
       - 90.133, 89.913, 89.859 nA
       - 89.842 nA
       - 98 nA
       - +9.08%
     * - fast_hot, -18 dBm, code 16
       - 2.84896, 2.84903, 2.84909 uA
       - 2.84944, 2.84914, 2.84924 uA
       - 2.84924 uA (flat)
       - 2.982 uA
       - +4.66%
     * - fast_hot, -20 dBm, code 16
       - 1.15684, 1.15689, 1.15694 uA
       - 1.15726, 1.15697, 1.15705 uA
       - 1.15705 uA (flat)
       - 1.288 uA
       - +11.32%

  The record runs' corrections are 0.000% to 0.115% (slow_cold, -20 dBm),
  and the judged runs' -0.019% to 0.000%: the judged windows fall by at
  most 0.3 nA from a start disturbance with a time constant of 0.32 to
  0.41 us, under the 0.45 us spacing. Against the record's own settled
  figure the judged one is within 0.05% (-0.043% at tt and -20 dBm,
  -0.008% at slow_cold and -20 dBm).
  So every point of model_error has a settled figure and is within 15%.
  Three recorded attempts came before (section 2): the cold start read
  over 0.72 us, which gave -17 nA at slow_cold and -20 dBm; a 3.5 us
  record at 30 ps, whose judged windows there fell by 22.5% of the figure
  while the replica's hold recharged; and the same with sense_en low from
  the start, whose windows 96.60, 96.66 and 96.77 nA did not fit a
  settling curve and read 7% to 11% high for the 30 ps step. Each judged
  run took 161 to 171 CPU-seconds (15 ps, 1.15 us), against about 60 s for
  the 0.72 us runs at 30 ps, and each record 999 to 1030 s, so the records
  stay out of CI.

Start state at low vstore
  ``make bank-start`` runs the bank bench's node (bank, extracted
  rectifier, disabled sense detector, wiring and pad) in AC at slow_cold
  with the start code 15 and its neighbours at the level of the bank's own
  supply, and prints C and Q of the node, of the bank and of the
  rectifier (signoff sim, extracted bank and rectifier, landed bank). With
  the bank's drivers on vstore the reset code is off below about 0.3 V,
  half on and very lossy at 0.5 V, and still short of its Q at 0.9 V. On a
  1.0 V supply for the bank alone it is the same lossless capacitor at
  every vstore.

  .. list-table::
     :header-rows: 1

     * - vstore
       - Bank supply
       - Bank at code 15
       - Bank Q
       - Node Q
     * - 0.1 V
       - vstore
       - 48.0 fF
       - 109000
       - 24900
     * - 0.3 V
       - vstore
       - 47.8 fF
       - 467
       - 2015
     * - 0.5 V
       - vstore
       - 73.2 fF
       - 2.7
       - 9.3
     * - 0.7 V
       - vstore
       - 100.7 fF
       - 26.9
       - 73.3
     * - 0.9 V
       - vstore
       - 100.7 fF
       - 71.7
       - 195
     * - 0.1 V to 1.0 V
       - 1.0 V
       - 100.6 fF
       - 95.5
       - 259 to 260

  Scratch runs of the landed blocks (extracted rectifier and bank,
  schematic sense, compare and UVLO) at -18 dBm with vstore held at 0.5 V
  (trapezoidal rule, 30 ps, three windows of two clock periods to 2 us, the
  last window quoted; a deck that is not kept, because it runs the bank
  from an ideal rail or replaces it by an ideal capacitor) gave the
  following net currents into vstore, with the coil at 0.9, 1.0 and 1.1.

  - slow_cold, bank with drivers and clamps on an ideal 1.0 V: code 12
    +815, +2616 and +1005 nA; code 13 +1081, +2540 and +647 nA; code 15
    +1574, +2261 and +168 nA. With the bank on vstore and code 12 the last
    window read -55 nA at coil 1.0, still falling.
  - slow_cold, ideal 90 fF in place of the bank: +810, +2820 and +1270 nA;
    ideal 48 fF (the bank at code 0) at vstore 0.1 V: +27, +1139 and
    +3645 nA, rf peaking at 0.31, 0.40 and 0.45 V.
  - tt, ideal rail: code 13 +1613 nA (coil 0.9) and +2350 nA (coil 1.1);
    code 15 +2129, +3475 and +1739 nA.
  - fast_hot, ideal rail, code 12: +1432, +3583 and +3274 nA; ideal 90 fF:
    +2496, +3868 and +2653 nA.

  So the start state wants the whole driver domain (gates, off gates'
  holds and the clamps' sources) on a supply near 1 V, and a code near 13.
  Gate drive alone, as the plan's review ran it, was not enough. With
  vstore at 0.9 V no fixed capacitance serves both detuned coils at
  slow_cold (section 2, no single start code near the release).

  The startup bench now runs each level as its own 2 us run (trapezoidal
  rule, reltol 2e-4, 15 ps) and fits three windows of two clock periods,
  0.45 us apart, with tools/settle.tcl. Its reference sink is limited by
  its own headroom, and its UVLO reference stands 10% high, so that every
  level up to 0.94 V is read locked. On the landed core (bank drivers on
  vstore, reference at 0.5 V, no ramp to the level; signoff sim, extracted
  rectifier and bank, schematic control blocks), slow_cold gave the
  following settled net currents, or the last window where the windows
  fit no settling curve (marked with an asterisk). With the reference at
  0.5 V the UVLO may have released at 0.94 V in these runs, whose state was
  not read.

  .. list-table::
     :header-rows: 1

     * - Coil
       - 0.3 V
       - 0.5 V
       - 0.7 V
       - 0.94 V
     * - 0.9
       - -3.6 nA*
       - -36.8 nA
       - +448 nA
       - -38.3 nA
     * - 1.0
       - +269 nA*
       - -32.1 nA*
       - +1231 nA
       - +924 nA
     * - 1.1
       - +2631 nA
       - -18.2 nA*
       - -41.2 nA*
       - -257 nA

  A start block (design 3 below, not kept) ran the bank's drivers from the
  rectifier's own output below the release. Started from its high level
  (rail 1.05 V, the rectifier's stores at a third and two thirds of it),
  the nominal coil gave positive net currents at every level and corner
  but one (``make startup`` with the coil at 1.0, signoff sim, extracted
  rectifier and bank, schematic start block; the settled figure, or the
  last window marked with an asterisk).

  .. list-table::
     :header-rows: 1

     * - vstore
       - tt
       - slow_cold
       - fast_hot
     * - 0.1 V
       - +1868 nA
       - +1023 nA
       - +2548 nA
     * - 0.2 V
       - +1938 nA
       - -3.8 nA
       - +2431 nA*
     * - 0.3 V
       - +1913 nA*
       - +994 nA
       - +2325 nA
     * - 0.4 V
       - +1887 nA*
       - +970 nA
       - +2225 nA
     * - 0.5 V
       - +1876 nA
       - +959 nA
       - +2085 nA
     * - 0.6 V
       - +1824 nA
       - +949 nA
       - +1784 nA
     * - 0.7 V
       - +1633 nA
       - +884 nA
       - +1378 nA
     * - 0.8 V
       - +1376 nA
       - +714 nA
       - +940 nA
     * - 0.9 V
       - +1111 nA
       - +527 nA
       - +492 nA
     * - 0.94 V
       - +1006 nA
       - +455 nA
       - +311 nA

  At 0.2 V at slow_cold the rail fell to 0.39 V and stayed there, and from
  zero it stayed between 0.27 and 0.43 V (section 2, start block's rail
  from zero). With the detuned coils the same block gave +29.0 and
  +68.4 nA at 0.5 V at slow_cold (coil 0.9 and 1.1, signoff sim, extracted
  rectifier and bank, schematic start block), -52.4 and -51.9 nA at
  0.94 V (38% from settled), and at 0.94 V -86.4 nA at tt and -1310 nA at
  fast_hot with the coil at 0.9, where the logic's reset leakage draws
  1.39 uA (section 2, reset draw at fast_hot). At tt and 0.5 V it gave
  +237 and +1232 nA with the coil at 0.9 and 1.1.

  Start-state designs tried, each with its figures above or in section 2:

  1. The landed bank on vstore with the start code 15 (figures above): it
     stalls at slow_cold near 0.5 V at every coil.
  2. A four-stage rail pumped from rf for the drivers (section 2, start-up
     rail pumped from rf, a second time): it did not charge.
  3. The drivers on the rectifier's own output, held near 1 V below the
     release by a diode and a pMOS whose gate is at vss, with the start
     code 13 held by code gates until the UVLO releases: the nominal coil
     starts from the rail's high level, but from zero the rail stays in a
     low, lossy state at slow_cold, and the detuned coils stall near the
     release. Not kept.
  4. The same with the pMOS alone (rail near 0.55 V at slow_cold): -28.5 nA
     at 0.5 V with the coil at 0.9 and +56.5 nA with the coil at 1.1 (40%
     to 51% correction), because the half-driven arms are lossy again. Not
     kept.

  5. A four-stage pump from rf for the start rail, run on its own for
     54 us (section 2, start rail pumped from rf over a longer run): 72 mV
     at slow_cold, still rising by about 0.5 mV/us. Not kept.
  6. A clocked charge pump from vstore for the bank's supply (section 2,
     start rail pumped from vstore by the clock): too weak at tt and
     collapsed by the bank's leakage at fast_hot. Not kept.

  What the detuned coils need near the release is a start state that tunes
  itself or a release at a lower vstore for the search. The logic's
  leakage is now held off until the release (design notes, section 3, two
  start states on the 125 nH node).

Two start states on the 125 nH node
  Before a switch-over level was chosen, both start states were run as a
  staircase at slow_cold and -18 dBm: every arm off, and the start code
  with its drivers on vstore (scratch copy of the startup bench, 1.4 us a
  level, signoff sim, extracted rectifier and bank, schematic control
  blocks, the logic's reset leakage left out as with its supply held off).
  A third column ran the whole bank from an ideal 1.0 V rail at the same
  code, a probe of what a rail that is already high would give. Each
  figure is the settled net current into vstore from the three windows,
  or the last window, marked with an asterisk, where they fit no settling
  curve.

  .. list-table::
     :header-rows: 1

     * - vstore
       - Coil 0.9, off
       - Coil 0.9, code 16
       - Coil 0.9, rail
       - Coil 1.0, off
       - Coil 1.0, code 16
       - Coil 1.0, rail
       - Coil 1.1, off
       - Coil 1.1, code 16
       - Coil 1.1, rail
     * - 0.1 V
       - +45.8 nA
       -
       -
       - +1147 nA*
       -
       -
       -
       -
       -
     * - 0.2 V
       - +11.5 nA
       -
       -
       - +648 nA*
       -
       -
       -
       -
       -
     * - 0.3 V
       - -2.6 nA
       - -2.5 nA
       - +2981 nA
       - +307 nA*
       - +305 nA
       - +2426 nA
       - +2793 nA
       - +2704 nA
       - +143 nA
     * - 0.5 V
       - -36.0 nA*
       - -36.3 nA
       -
       - +18.2 nA
       - -31.6 nA*
       -
       - +1604 nA
       - -32.8 nA
       -
     * - 0.6 V
       -
       -
       - +1814 nA*
       - -10.9 nA*
       -
       - +1882 nA
       -
       -
       - -44.8 nA*
     * - 0.7 V
       - -54.6 nA
       - +992 nA
       -
       - -41.8 nA
       - +856 nA
       -
       - +1585 nA
       - -53.6 nA
       -
     * - 0.9 V
       - -70.5 nA
       - +776 nA
       - +828 nA
       - -69.8 nA
       - +774 nA
       - +843 nA
       - +944 nA
       - -69.7 nA
       - -69.9 nA

  All arms off carries the coil at 0.9 only to about 0.27 V and the
  nominal coil to about 0.57 V (+11.1 nA at 0.55 V), while the start code
  with its drivers on vstore is half on and loses at every coil near
  0.5 V and is positive from 0.6 V at the nominal coil (code 12: +1126,
  +1528 and +1702 nA at 0.6, 0.65 and 0.7 V). So no switch-over level
  serves the coil at 0.9, where the off state stops 0.3 V below the level
  at which the driven code starts, and the nominal coil leaves a band of
  about 20 mV (0.55 to 0.57 V) in which both states charge, narrower than
  any level detector's spread over corners. From a rail near 1 V the
  start code charges the coils at 0.9 and 1.0 at every level run, so the
  start code must be driven from a rail that is already high, and neither
  rail tried delivers one (start-state designs 5 and 6).

  Near the release the code matters as much as its drive. At 0.9 V,
  with the drivers on vstore, the net currents were as follows (the same
  runs, at slow_cold and then at tt and fast_hot).

  .. list-table::
     :header-rows: 1

     * - Start code
       - slow_cold, coil 0.9
       - slow_cold, coil 1.1
       - tt, coil 0.9
       - tt, coil 1.1
       - fast_hot, coil 0.9
       - fast_hot, coil 1.1
     * - 10
       - -64.2 nA
       - +700 nA (rail)
       -
       -
       -
       -
     * - 12
       - +47.1 nA
       - +148.7 nA
       - +134.7 nA
       - +1475 nA
       - +420 nA
       - +2885 nA
     * - 14
       - +254 nA
       - -66.8 nA
       - +445 nA
       - +799 nA
       - +809 nA
       - +2452 nA
     * - 16
       - +776 nA
       - -69.7 nA
       -
       -
       -
       -

  Code 12 is the only code of those run that keeps all three coils
  charging at 0.9 V at every corner, so it is the start code and the
  logic's reset code, and the climb finds the tuned code after the
  release. Its slow_cold figure with the coil at 0.9 was not settled in
  1.4 us (the last window -7.2 nA and the fit +47.1 nA, a correction of
  115%, and at 0.94 V -45.2 nA and +30.2 nA), so both levels were run for
  3 us: the last windows read +37.8 nA and +11.1 nA and the fits +44.4 nA
  and +19.6 nA. The product's startup bench, with the logic's supply
  switch holding code 12, gave +35.2 nA at 0.9 V and +13.3 nA at 0.94 V
  there (last windows +19.1 nA and -12.3 nA, signoff sim), the thinnest
  margin of any coil and corner at the release level.
  With the logic's supply held off, fast_hot with the coil at 0.9 no
  longer stalls near the release (+420 nA at code 12, against the
  1.39 uA of reset leakage that the landed logic drew there).

Startup staircase with the start code 12
  With the logic's supply switch holding the start code 12 on the bank
  and the logic unpowered, the startup bench gave the net currents below
  (``make startup`` at 0.3, 0.5 and 0.7 V, and signoff sim at 0.9 and
  0.94 V, 2 us a level, extracted rectifier and bank, schematic control
  blocks and switch; the settled figure, or the last window, marked with
  an asterisk, where the windows fit no settling curve). 0.1, 0.2, 0.4,
  0.6 and 0.8 V were not run, nor the empty cells.

  .. list-table::
     :header-rows: 1

     * - Corner and coil
       - 0.3 V
       - 0.5 V
       - 0.7 V
       - 0.9 V
       - 0.94 V
     * - slow_cold, 0.9
       - +0.8 nA
       - -35.3 nA
       - +217 nA
       - +35.2 nA
       - +13.3 nA
     * - slow_cold, 1.0
       - +308 nA*
       - -3.2 nA
       - +1719 nA
       -
       - +1538 nA
     * - slow_cold, 1.1
       - +2749 nA
       - +50.7 nA
       - +284 nA
       - +160 nA
       - +128 nA
     * - tt, 0.9
       - +54.5 nA
       - +429 nA
       - +564 nA
       -
       - +99.6 nA
     * - tt, 1.0
       - +902 nA*
       - +1729 nA
       - +2718 nA
       -
       -
     * - tt, 1.1
       - +3020 nA
       - +1273 nA
       - +1802 nA
       -
       -
     * - fast_hot, 0.9
       - +540 nA
       - +1950 nA
       - +1138 nA
       -
       - +270 nA
     * - fast_hot, 1.0
       - +1779 nA
       - +3847 nA
       - +3537 nA
       -
       -
     * - fast_hot, 1.1
       - +2716 nA
       - +3437 nA
       - +3272 nA
       -
       -

  tt and fast_hot charge at every level run, and every coil charges at
  the release level. slow_cold stalls at 0.5 V with the coils at 0.9 and
  1.0, where the start code is half driven, and with the coil at 0.9 its
  0.3 V figure is a fit of +0.8 nA on windows that read -2.75 nA at the
  last, so a rising vstore can stop there too.

  At tt with the coil at 0.9 the bench was also run at 0.2 V and 0.25 V
  (signoff sim, the same blocks), where the model's charging step stalls
  at 0.253 V. It gave +111.7 nA at 0.25 V (settled fit, correction 0.02%)
  and a last window of +181.6 nA at 0.2 V, whose windows fit no settling
  curve, so the transistors charge there and the model reads low at low
  vstore.

Logic supply held off
  The routed logic runs from its own rail vlogic, which a pMOS header of
  10 um by 0.5 um connects to vstore once uvlo_ok is high and an nMOS holds
  at vss below the release (zarect_logic_supply). The header drops under
  20 mV at the clocked logic's mean current (22.6 uA at fast_hot and
  0.94 V, 14.6 uA at slow_cold and 0.78 V), and a 4.1 pF capacitor on the
  rail carries the clock edges. The logic's reset rst_n is uvlo_ok and a
  power-good of vlogic. run and the start code's high lines (code3 and
  code2) pass a transmission gate with a pull-up while rst_n is low, and
  the other lines into the blocks' inverters are pulled down, until rst_n
  rises (section 2, holds that raised the system bench's CPU). The block's
  own draw while locked at 0.94 V (logic_supply bench, signoff sim,
  schematic) is listed below.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Locked draw at 0.94 V
     * - slow_cold
       - 0.009 nA
     * - tt
       - 0.082 nA
     * - fast_hot
       - 2.44 nA

  ``make logic-release`` runs the routed netlist on vlogic through the
  switch, the real UVLO and the bench's bias and clock, with vstore ramped
  through the release (signoff sim, schematic switch and UVLO, the kit's
  cell SPICE). At tt, slow_cold and fast_hot rst_n rose 72.6, 100.0 and
  56.1 ns after the release, the reset held code 12 with run high,
  sense_en and track rose on the third clock and the first strobe came on
  the seventh, the held lines stayed within 10.3, 36.8 and 7.6 mV while
  locked and 30.6, 34.4 and 21.9 mV over the rail's rise, and no run
  failed. The rail's mean drop while clocked was 12.7 to 14.1 mV, with
  peaks of 108 to 135 mV at the clock edges.

  The system bench at tt (coil 1.0, -18 dBm) then gave 2.123 uA at code
  13 with a 3.28 us calibration, and at slow_cold and fast_hot with the
  coil at 0.9 1.013 uA and 1.232 uA (signoff sim, extracted rectifier and
  bank, start code 12). The idle bench gave 99.9 nA at tt (43.6 nA of it
  the logic's) and the powerup bench no clk_g rise while locked at any
  corner. The calibration at fast_hot with the coil at 0.9 now reads
  cal_iout_ua -3.60 uA against -2.60 uA, about half of it the rail's
  capacitor charged from vstore at the release (3.7 pC over the 6.90 us
  calibration).

Node capacitance and coil
  The coil is held by the node's fixed capacitance, because the bank's code
  0 must stay 12 LSB below the tuned node at the MIM wcs corner
  (slow_cold) and code 31 must reach the node with the coil at 0.9 at the
  bcs corner (fast_hot). The landed node held the coil at 113 nH. The cut
  was budgeted item by item from the extraction, each block driven alone
  on rf in AC at 915 MHz at code 0 with vstore at 1.0 V (scratch AC deck
  on the bank bench's netlist, not kept), and is listed in the table below
  at tt.

  .. list-table::
     :header-rows: 1

     * - Item on rf at code 0, tt
       - 113 nH node
       - 125 nH node
       - Change
     * - Pad, bond and board terminal (stated)
       - 60.0 fF
       - 60.0 fF
       - none
     * - Rectifier, extracted
       - 90.9 fF
       - 72.4 fF
       - pumps turned over and cut from 20 um to 14.5 um, clamps' pump
         node on the middle diffusion, pump-node wiring redrawn
     * - Sense detector, schematic
       - 12.3 fF
       - 10.9 fF
       - clamp in two fingers with the pump node on the middle diffusion
     * - Top-level wiring (estimate)
       - 10.0 fF
       - 10.0 fF
       - none
     * - Bank at code 0, extracted
       - 49.4 fF
       - 49.4 fF
       - 1.54 um units, 2.1 um of switch a unit
     * - Code 0
       - 222.5 fF
       - 202.8 fF
       - -19.7 fF

  The drawn rectifier's wiring to vss fell from 14.55 to 4.81 fF on rf
  (the top plates' edges, joined in TopMetal1) and is 6.61, 5.05 and
  5.39 fF on the pump nodes, about 3.5 fF of each the metal5 plate itself
  (extracted netlist). Turning the plates over saves little on its own,
  because the pump node passes its plate back to rf (section 2, pump
  plates turned over). The replica's pump plate was not turned over: its
  18 um plate is estimated at 2 fF on rf, below the 4.7 fF that the
  extraction's coefficients give a plate of that size, and turned over it
  would reach rf through the 0.49 pF pump all the same. The drawn detector
  will show its real share. The cut is 19.7 fF at tt, short of the 25 fF
  that the review asked, and the bank's smaller unit takes the rest: its
  LSB fell from 3.05 to 2.76 fF at tt, so 12 LSB of margin cost 3.5 fF
  less. The bank bench then gives the figures below with the 125 nH coil
  (clean-clone CI run of commit d6752f1, extracted bank and rectifier,
  schematic sense detector).

  .. list-table::
     :header-rows: 1

     * - Corner
       - Code 0
       - LSB
       - Tuned code
       - Margin below
       - Margin above
       - Range with the coil at 0.9 and 1.1
       - On-arm Q
       - Off-arm Q
     * - tt
       - 202.8 fF
       - 2.76 fF
       - 14.2
       - 14.2 LSB
       - 16.8 LSB
       - 6.3 LSB
       - 97.4
       - 298
     * - slow_cold
       - 204.9 fF
       - 3.07 fF
       - 12.1
       - 12.1 LSB
       - 18.9 LSB
       - 4.9 LSB
       - 83.7
       - 288
     * - fast_hot
       - 200.5 fF
       - 2.45 fF
       - 16.9
       - 16.9 LSB
       - 14.1 LSB
       - 3.1 LSB
       - 106.6
       - 178

  The coil may lie between 122.6 nH, where the range row runs out with the
  coil at 0.9 at fast_hot, and 125.2 nH, where slow_cold's margin below
  falls under 12 LSB. It is 125 nH, 0.1 LSB (0.3 fF) inside that margin,
  and the start code is 14, the tuned code at tt.

  The pump's size trades the node's capacitance against its division of
  the drive, which raises the rectifier's resistance as seen from rf.
  Scratch runs at slow_cold and -18 dBm with the coil at 0.9 (schematic
  rectifier with the extraction's plate and wiring loads, disabled sense
  detector, an ideal shunt capacitor stepped by 5 fF, vstore held at
  1.0 V, the rectifier's current after 2.4 us, within 0.2% of the window
  0.4 us earlier; a deck that is not kept) gave the best current at the
  coil that each variant's capacitance allows with the landed bank: 1.10 uA
  for the landed rectifier at 102.6 nH, 1.20 uA with the clamps' pump node
  moved at 104.6 nH, 1.25 uA with 16 um pumps as well at 108.3 nH, and
  1.23 uA with 14 um pumps at 110.1 nH. So the optimum lies near 15 um, and
  14.5 um gives the margin that 125 nH needs.

  On the 125 nH node every system run meets its row (clean-clone CI run of
  commit d6752f1, extracted rectifier and bank): 1.44, 2.13 and 1.51 uA at
  slow_cold, tt and fast_hot with the coil at 1.0 (codes 11, 13 and 15),
  and 1.01 uA at slow_cold with the coil at 0.9, the lowest detuned figure,
  against 1.24, 1.99, 1.45 and 0.768 uA on the 113 nH core. The tuned rf
  amplitude at the frozen code fell to 0.560 V at tt and 0.608 V at
  slow_cold (code map at codes 13 and 11), where the sense rows had been
  judged at 0.57 and 0.63 V, so they are judged there now, and vsense at
  slow_cold reads 199.1 mV against the 200 mV of the sense row. The
  bank's smaller LSB also raises the sense load change in LSB (0.290 at tt
  against 0.3). The calibration draws more on the larger node (cal_iout_ua
  -0.76 to -2.60 uA): at fast_hot with the coil at 0.9 it takes 171.8 pC
  over 6.90 us with the routed logic's clocked 22.3 uA, which needs
  2.23 nF against the stated 2.2 nF (datasheet, section 3.2).

Stage count at equal node budget
  ``make stage-budget`` (tools/stage_budget.tcl) models four rectifiers
  at equal node budget: each candidate's capacitance on rf in AC at each
  corner (schematic devices with the drawn stage's plate and wiring loads
  per stage), the largest coil that leaves the node 12 LSB above code 0 at
  slow_cold with the rest of the node as drawn, and the model fitted at
  every corner to the candidate's own diodes, each swept in place at its
  stage's bias as the model bench does. The table below gives the model's
  delivered current after calibration at vstore 1.0 V and -18 dBm.
  Its capacitance reads about 6 fF below the extracted rectifier's 72.4 fF
  for candidate (a), so every coil is about 3.5 nH above the one that the
  drawn bank allows, equally for every candidate.

  .. list-table::
     :header-rows: 1

     * - Candidate
       - Capacitance on rf, slow_cold
       - Coil
       - slow_cold, coil 0.9, 1.0, 1.1
       - tt, coil 0.9, 1.0, 1.1
       - fast_hot, coil 0.9, 1.0, 1.1
     * - (a) 3 stages of 10 um
       - 66.9 fF
       - 128.5 nH
       - 1.158, 1.559, 1.880 uA
       - 1.947, 2.291, 2.517 uA
       - 2.875, 3.103, 3.222 uA
     * - (b) 4 stages of 7.5 um
       - 74.9 fF
       - 124.3 nH
       - 1.138, 1.439, 1.656 uA
       - 1.799, 2.022, 2.164 uA
       - 2.559, 2.687, 2.737 uA
     * - (c) 4 stages of 10 um
       - 89.3 fF
       - 117.3 nH
       - 1.078, 1.413, 1.659 uA
       - 1.795, 2.064, 2.243 uA
       - 2.649, 2.805, 2.880 uA
     * - (d) 3 stages of 12 um
       - 75.3 fF
       - 124.1 nH
       - 1.074, 1.527, 1.869 uA
       - 1.923, 2.294, 2.543 uA
       - 2.916, 3.168, 3.301 uA

  Three stages of 10 um give the most current in every case but the
  widest diode at fast_hot (+1.4% at its lowest coil, +2.1% at 1.0), and
  four stages of 7.5 um give 1.7% less at slow_cold with the coil at 0.9
  and 7.6% to 13.4% less elsewhere, because their extra capacitance costs
  4 nH of coil. Near the release four stages do better when detuned. The
  same run evaluates the model's charging-step equation with a lossless
  100 fF start capacitance in place of the bank, the 40 nA of the UVLO
  drawn, the logic held off: at 0.9 V and slow_cold it gives +1290, +1049
  and -38 nA for (a) with the coil at 0.9, 1.0 and 1.1, and +1211, +1076
  and -35 nA for (b), so 100 fF stalls the coil at 1.1 for every
  candidate. The start state is chosen with its own capacitance. The
  rectifier stays at three stages of 10 um.

Step error of the system bench
  ``make step-error`` runs the system bench at slow_cold with the coil at
  0.9 and -18 dBm at the CI bench's 40 ps step limit and at the code map's
  fine step of 10 ps (code map at the fine step, below), each read over
  four periods of the clock's 2.25 MHz beat with the carrier (1.779 us
  from 0.8 us after the freeze). With the climb's retry (commit 6d60106)
  the 40 ps run froze at code 19 after nine trials with 0.928 uA and the
  10 ps run at code 20 after ten trials with 0.909 uA, 2.0% lower (signoff
  sim with the target's settings, extracted rectifier, bank and sense
  detector, 122 nH; 13.0 and 47.8 CPU-minutes). At the
  fixed code 19 the code map at 10 ps gives 0.868 uA, 6.4% under the CI
  step's figure there, so the CI bench reads the detuned row's worst point
  high, and the code that the CI climb lands on misses the row at the fine
  step. The 20 ps stop at the first clock edge (section 2, a 20 ps step in
  the system bench) did not come back at 10 ps.

Detuned rows at the fine step
  The system bench with make step-error's settings at every corner with
  the coil at 0.9 and 1.1 (signoff sim of commit 6d60106, 42 to 60
  CPU-minutes a run) gives the detuned rows of the datasheet, section
  3.1. Against CI's 40 ps runs of the same commit, read over two clock
  periods, four of the six froze one code higher and all read lower, by
  0.5% (fast_hot, coil 1.1) to 1.6% (slow_cold, coil 1.1).

Off-drain level attempts
  Each off drain sits at its clamp level and swings up from there, so the
  level was lowered for the peak. The designs below were run on the
  schematic bank (1.5 um units, 2 um of switch a unit, 113 nH, the
  rectifier and its extraction of commit 9ff25a4) on the bank step bench
  with vstore at vctl and on the bank bench (signoff sim, the bank's
  layout keys taken out for the runs). The voltage is the largest
  drain-gate or drain-source voltage at -10 and -18 dBm, against 1.65 V.

  .. list-table::
     :header-rows: 1

     * - Design
       - fast_hot
       - tt
       - slow_cold
       - Settling
       - Off-arm and on-arm Q, slow_cold
       - Result
     * - Landed pMOS diode from the complementary code line
       - 2.036 / 1.772 V
       - 1.744 / 1.538 V
       - 1.461 / 1.243 V
       - 0.044 LSB
       - 190 / 91
       - over the rating
     * - Two pMOS diodes in series
       - 1.853 / 1.588 V
       - 1.451 / 1.387 V
       - 1.113 / 0.996 V
       - 0.107 LSB
       - 187 / 91
       - over the rating, settling missed
     * - Three pMOS diodes in series
       - 1.679 / 1.614 V
       - 1.436 / 1.404 V
       - 0.998 / 0.900 V
       - 0.108 LSB
       - 185 / 91
       - over the rating, troughs to -0.2 V at slow_cold
     * - nMOS follower from the code line, gate on a two-diode level fed by
         leakage
       - 1.610 / 1.620 V
       - 1.435 / 1.407 V
       - 1.144 / 1.069 V
       - 0.075 LSB
       - 179 / 91
       - the level sat at 0.065 V, troughs to -0.2 V
     * - nMOS followers, gate on three thick-oxide diodes from vstore
         (about 0.6 of vstore), gate inverters' nMOS at half the switch
       - 1.504 / 1.377 V
       - 1.354 / 1.171 V
       - 1.117 / 0.984 V
       - 0.039 LSB
       - 379 / 91
       - inside the rating, not drawn

  The last design keeps every voltage inside 1.65 V and every bank row,
  and its stack draws 2.8 nA at 1.3 V at fast_hot. At slow_cold the stack
  passes femtoamps, so its level (0.455 V at the operating point, 0.393 V
  in the transient, 0.22 V with a MIM hold) is set by leakage, and the
  troughs there sit at +0.02 to +0.07 V; a level that holds over a
  millisecond at the cold corner needs a bias current. It also adds
  1.7 fF to code 0 at slow_cold, which the 125 nH coil has no margin for
  (section 3, node capacitance and coil). It is not drawn, and the row
  stays open with its best figure.

Code map, whole
  ``make codemap``'s script (tools/codemap.tcl) ran the whole front end at
  fixed codes from the bank bench's tuned code less 5 to plus 5 at every
  corner with the coil at 0.9, 1.0 and 1.1 and -18 dBm (drawn rectifier,
  bank and sense detector extracted, 122 nH, schematic compare, UVLO and
  supply switch, the system bench's integration and window, 0.53% low at
  tt and code 13). The tt runs and the slow_cold runs with the coil at 0.9
  ran on the compare block before the boosted track switches, and every
  run at tt, at fast_hot and at slow_cold with the coil at 0.9 without the
  replica's start levels (section 2, operating point with the extracted
  sense detector); both changes moved a map point by at most 0.06% and
  0.4 mV. The code map carries no logic, so fast_hot reads about 1.4 uA
  above the system bench. The table gives each map's peak, the code where
  vsense peaks, and the compare error limit that the map sets, the
  smallest vsense step towards a better neighbour from a code under the
  floor (1.1 uA at the nominal coil, 1.0 uA detuned).

  .. list-table::
     :header-rows: 1

     * - Corner, coil
       - Codes
       - Peak, delivered
       - vsense peak
       - Error limit
     * - tt, 0.9
       - 19 to 29
       - code 22, 1.729 uA
       - code 22, 193.65 mV
       - 7.38 mV from code 29
     * - tt, 1.0
       - 9 to 19
       - code 13, 2.108 uA
       - code 13, 202.94 mV
       - none under the floor next to a better code
     * - tt, 1.1
       - 1 to 11
       - code 5, 2.378 uA
       - code 5, 208.77 mV
       - none
     * - slow_cold, 0.9
       - 16 to 26
       - code 19, 0.926 uA
       - code 19, 174.48 mV
       - 1.26 mV from code 20 (0.911 uA)
     * - slow_cold, 1.0
       - 7 to 17
       - code 11, 1.371 uA
       - code 11, 190.47 mV
       - 6.60 mV from code 8
     * - slow_cold, 1.1
       - 0 to 10
       - code 4, 1.724 uA
       - code 4, 201.13 mV
       - 11.48 mV from code 0
     * - fast_hot, 0.9
       - 23 to 31
       - code 26, 2.612 uA
       - code 25, 205.08 mV
       - none
     * - fast_hot, 1.0
       - 12 to 22
       - code 15, 2.862 uA
       - code 15, 209.52 mV
       - none
     * - fast_hot, 1.1
       - 3 to 13
       - code 7, 3.024 uA
       - code 6, 211.99 mV
       - none

  The compare error limit over every corner and coil is therefore
  1.26 mV, set by slow_cold with the coil at 0.9, where every code is
  under the detuned floor and code 20 lies 1.26 mV below the peak's
  vsense. The compare bench now steps by 1.26 mV in place of 1.5 mV, and
  compare_error is held to 1.26 mV. At fast_hot with the coil at 0.9 and
  1.1 vsense peaks one code below the delivered peak, which costs 0.2% and
  0.03% of the delivered current. The tuned amplitudes of the sense rows
  hold: 0.562 V at tt and code 13, 0.609 V at slow_cold and code 11 and
  0.503 V at fast_hot and code 15. With the coil down from 125 nH to
  122 nH the slow_cold map with the coil at 0.9 peaks at 0.926 uA, where
  the schematic detector on 125 nH gave 1.013 uA at code 19, and the
  schematic detector on 122 nH gave 0.912 uA at code 21 (signoff sim of
  the code map), so the 10% is the coil's and not the detector's. The
  detuned row's margin at slow_cold is therefore thin, and the coil can
  return to 125 nH only once the detector's plates or the bank's code 0
  give back about 6 fF.

Code map at the fine step
  ``make codemap-step`` runs the code map at slow_cold with the coil at 0.9
  for codes 18 to 21 at a 10 ps step and for codes 19 and 20 at 5 ps, each
  read over four periods of the clock's beat with the carrier, which a
  window of two clock periods does not average out (tools/codemap.tcl
  step). The figures below come from signoff sim runs with the target's
  settings, one code a run (commit dd7c566, extracted rectifier, bank and
  sense detector, 122 nH, 42 to 45 CPU-minutes a run at 10 ps and 71 at
  5 ps). Halving the step to 5 ps moved code 19 by -0.45% and code 20 by
  -0.11%, under the 0.5% that the record is held to, so 10 ps is the fine
  step. The window's halves differ by +0.29% to +0.45%, the current still
  rising towards its settled value, so each figure lies within about 0.5%
  under it.

  .. list-table::
     :header-rows: 1

     * - Code
       - Delivered, 10 ps
       - Delivered, 5 ps
       - vsense
       - rf peak, searching
       - rf peak, frozen
     * - 18
       - 0.802 uA
       -
       - 169.40 mV
       - 0.5880 V
       - 0.6266 V
     * - 19
       - 0.868 uA
       - 0.864 uA
       - 172.04 mV
       - 0.5906 V
       - 0.6293 V
     * - 20
       - 0.912 uA
       - 0.911 uA
       - 173.34 mV
       - 0.5918 V
       - 0.6310 V
     * - 21
       - 0.883 uA
       -
       - 171.67 mV
       - 0.5901 V
       - 0.6298 V

  A parabola through codes 19 to 21 puts the delivered peak at code 20.10
  (0.913 uA), the frozen rf amplitude's at 20.08, and vsense's and the rf
  amplitude's while the replica is enabled at 19.94 and 19.91. The
  replica's optimum therefore sits 0.17 code below the load's, about the
  detector's own load change between enabled and disabled there (0.56 fF,
  0.18 of the 3.07 fF LSB at slow_cold, sense_step, signoff sim). The peak
  code delivers 1.4% over the detuned row's 0.9 uA, and both neighbours
  miss it. The smallest vsense step towards a better code is 1.30 mV, from
  code 19, against the 1.26 mV of the whole code map at 40 ps, where the
  warping had put the peak at code 19. These are static levels, averaged
  over 200 RF cycles with the compare block's live side tracking, and the
  climb reads vsense at its strobes instead.

  The same settings at the other corners' peaks give the table below
  (10 ps, signoff sim, the same commit), and with the coil at 125 nH for
  the detuned attempts.

  .. list-table::
     :header-rows: 1

     * - Corner, coil
       - Codes
       - Delivered
       - vsense
     * - tt, 1.0
       - 12, 13, 14, 15
       - 1.996, 2.067, 2.093, 2.072 uA
       - 200.07, 201.59, 201.92, 201.15 mV
     * - fast_hot, 1.0
       - 15, 16
       - 2.811, 2.859 uA
       - 208.75, 209.35 mV
     * - fast_hot, 1.1
       - 6, 7, 8
       - 2.988, 3.014, 3.005 uA
       - 211.53, 211.84, 211.41 mV
     * - slow_cold, 0.9, 125 nH
       - 17, 18, 19
       - 0.987, 1.019, 1.000 uA
       - 176.83, 177.68, 176.56 mV

  At tt the peak is code 14, one above the 40 ps map's 13, and at fast_hot
  with the coil at 1.0 code 16 delivers 1.7% more than 15, where the
  40 ps map and the system bench put the peak at 15.

Start rail judged by its DC balance
  The first start rail is a four-stage pump from rf stacked on vstore
  (zarect_start_pump: 3 um MIM pump capacitors, diode-connected nMOS of
  0.15 um by 0.13 um, 2 um inner stores, a 0.5 pF store on vrail, a
  clamp of three thick-oxide diodes driving a thick-oxide shunt) and a
  start switch (zarect_start_switch: a trip detector of thick-oxide
  devices that compares two subthreshold currents of a diode divider,
  with hysteresis from a switched mirror, and a break-before-make pair of
  pass devices that puts vstart on vrail while locked and tripped and on
  vstore otherwise, with trip as a vstore level for the start code's
  holds). Both are schematics, run alone, and neither is placed in the
  core.

  The waiting points come first. A scratch copy of the startup bench with
  every arm off (signoff sim, extracted rectifier, bank and sense
  detector, schematic control blocks, 122 nH) gave the net current into
  a held vstore and the rf peak below.

  .. list-table::
     :header-rows: 1

     * - Corner, coil
       - vstore
       - Net current, all arms off
       - rf peak
     * - slow_cold, 0.9
       - 0.27 V
       - +4.5 nA
       - 0.309 V
     * - slow_cold, 1.0
       - 0.57 V
       - +23.4 nA
       - 0.441 V
     * - tt, 0.9
       - 0.3 V and 0.6 V
       - +66.1 nA and -39.6 nA
       - 0.299 V and 0.309 V
     * - tt, 1.0
       - 0.8 V
       - +32.1 nA
       - 0.426 V
     * - fast_hot, 0.9
       - 0.3 V and 0.6 V
       - +575 nA and -8.4 nA
       - 0.284 V and 0.299 V
     * - fast_hot, 1.0
       - 0.8 V
       - +322 nA
       - 0.401 V

  So vstore waits near 0.28 V at slow_cold with the coil at 0.9, between
  0.3 and 0.6 V at tt and just below 0.6 V at fast_hot, every one of them
  at an rf peak near 0.30 V, lower than the 0.33 to 0.37 V assumed in the
  plan. The nominal coil waits near 0.58 V at slow_cold, at 0.44 V.

  The pump's output comes from the stage equations of the model's fit
  (model/fit.tcl), fitted to the pump's own eight diodes at their stage
  levels at each corner (start_balance, signoff sim, schematic). A
  transistor check at about 1.5 nA reads the fit 16.2% to 23.0% high
  (slow_cold at vrail 0.55 V and a 0.55 V peak, tt at 0.65 V and
  0.45 V, fast_hot at 1.00 V and 0.40 V, 8 us runs). The loads come from
  operating points at an abstol of 1e-15 A and a gmin of 1e-17 S
  (start_loads, signoff sim, schematic switch with copies of the bank's
  start-arm devices). The table gives each at the trip's upper edge and
  the waiting point's rf peak.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Upper, lower edge
       - Pump at the upper edge
       - Switch before the trip
       - Clamp
       - Tripped load
     * - slow_cold, 0.31 V, vstore 0.27 V
       - 0.830 V, 0.673 V
       - 0.09 pA
       - 1.03 pA
       - 0.04 pA
       - 21.4 pA
     * - tt, 0.30 V, vstore 0.57 V
       - 0.943 V, 0.763 V
       - 8 pA
       - 80.8 pA
       - 3 pA
       - 404 pA
     * - fast_hot, 0.30 V, vstore 0.27 V
       - 1.108 V, 0.858 V
       - 84 pA
       - 9180 pA
       - 1007 pA
       - 14600 pA

  The rule that every DC load stays below a third of the pump's current
  at the upper edge fails at every corner, by a factor of 30 to 330, and
  the tripped state's load is 50 to 240 times the pump's current. At
  slow_cold the pump and the switch meet near 0.71 V, so the rail never
  trips. Larger pumps do not close the gap within the node's budget: at
  slow_cold, 0.35 V and 0.85 V, four stages with 1.14 um pump capacitors
  give 0.026 pA for 2.43 fF on rf, four with 3 um 0.30 pA for 4.16 fF,
  four with 0.6 um diodes 0.65 pA for 6.93 fF and eight stages 1.16 pA
  for 8.32 fF. The start arms' gate tunnelling alone (13.1 pA at 0.8 V)
  is eleven times the best of them, at an rf peak above the one where
  vstore waits. The pump puts 4.17, 4.12 and
  4.08 fF on rf at slow_cold, tt and fast_hot by AC (start_pump_ac,
  1.28 fF of it the devices and 2.9 fF the estimated plate and strap
  wiring), against about 1.4 fF of margin in the detuned row.

  The start time follows from the integral of C dV over the net current:
  0.24 s from zero to 0.8 V into the store and 80 fF at slow_cold with a
  0.35 V peak, 2.6 ms at tt and 73 us at fast_hot, 16% to 23% short by
  the fit's error, with the pump's clamp its only load.

  At -10 dBm, with vstore at 0.9 V, a rail held at 1.55 V takes -701 nA
  at fast_hot and one held at 1.65 V -6.2 nA at tt, so the clamp holds
  below those levels, but at slow_cold a rail held at 1.65 V still gains
  +4.3 nA and a run of the earlier clamp put its balance near 1.70 V
  (start_pump_clamp at the startup bench's rf peaks of 0.645 to 0.759 V,
  signoff sim, schematic, make start-rail).

  On the switch's own ramp (start_ramp, 1 mV/ms through 10 Mohm into the
  0.5 pF store, signoff sim, schematic, make start-rail) it tripped at
  0.894, 0.942 and 1.106 V at slow_cold, tt and fast_hot, vstart rose in
  21.2, 10.6 and 5.3 us (10% to 90%), and vstart handed back to vstore
  15 to 17 ns after the release, with a dip of 17.8 to 20.2 mV. The
  start gates' charge took vrail down by 94 mV at slow_cold, 309 mV at
  tt, to 0.634 V, below its 0.751 V lower edge, and 188 mV at fast_hot.
  The lower edge was 0.751 V at tt and 0.843 V at fast_hot, and at
  slow_cold the detector never untripped on the falling ramp.

  What the rail must give was probed with the start arms' gate supply of
  a scratch copy of the drawn bank, on a port of its own, held by a bench
  source in a scratch copy of the startup bench (code 12 held, vstore held at the waiting level, slow_cold,
  signoff sim, extracted rectifier, bank and sense detector; a probe, not
  a start circuit). The start code then charges strongly from the
  waiting points. The current drawn from the held gate supply was first
  read as a plain mean over the last 200.6 ns, which is not a whole
  number of RF cycles, and gave nanoamperes (2.08, 0.74, 0.20 and
  2.15 nA in the table's order); over the bench's whole-cycle windows
  the runs give the picoamperes in the table, the three windows' range
  (section 2, start gates' draw read over a part cycle).

  .. list-table::
     :header-rows: 1

     * - Coil, vstore
       - Gate supply
       - Net current into vstore
       - rf peak
       - Drawn from the gate supply
     * - 0.9, 0.27 V
       - 0.6 V
       - +916 nA
       - 0.449 V
       - 1.8 to 2.2 pA
     * - 0.9, 0.27 V
       - 0.7 V
       - +1523 nA
       - 0.470 V
       - 7.2 to 7.5 pA
     * - 0.9, 0.27 V
       - 0.8 V
       - +1700 nA
       - 0.474 V
       - 15.6 to 15.9 pA
     * - 1.0, 0.57 V
       - 0.7 V
       - +1854 nA
       - 0.554 V
       - 6.9 to 7.1 pA

  So a trip near 0.6 V would serve the slow_cold waits, and once tripped
  the start arms take picoamperes from the rail, as the operating points
  give.

  So a rail pumped from rf at the waiting amplitude cannot carry the
  start arms' gates, whose tunnelling and driver leakage alone exceed its
  current at every corner, and the multiplier clocked from vstore, which
  puts nothing on rf, is the next design. Its plain ring oscillator of
  minimum devices (five stages, 2 fF a node) ran at 371 kHz and 2.4 nA
  at tt and 0.27 V, did not complete ten periods in 200 us at slow_cold
  at 0.2 or 0.27 V, and drew 15 to 32 uA at 0.9 V (scratch deck, signoff
  sim), so its draw needs a limit (section 3, start rail clocked from
  vstore).

Start rail clocked from vstore
  The second, third and fourth start rails are multipliers clocked from
  vstore, which put nothing on rf (zarect_start_mult): a five-stage ring
  on vstore, two tapered driver chains that differ by one fast inverter,
  four cross-coupled doubler stages of 30 fF, the 0.5 pF store on vrail,
  and the start switch of the first rail (zarect_start_switch). The second
  rail has no footer; the third returns the ring and the drivers to vss
  through a long nMOS on vstore with a 1 pF reservoir; the fourth adds a
  fifth stage, a limiter that stops the ring near 1.5 V and a latch in the
  switch that holds the start state from the first trip to the release.
  Each is judged by its DC balance: the mean currents over whole ring
  periods with vstore and vrail held (start_mult, signoff sim, schematic;
  the second and third carry no wire estimates on their pump nodes),
  against the switch's loads from operating points (start_loads) and the
  net margins where vstore waits with every arm off (section 3, start rail
  judged by its DC balance).

  .. list-table::
     :header-rows: 1

     * - Corner, vstore, vrail
       - Second rail: into vrail, from vstore
       - Third rail: into vrail, from vstore
       - Against
     * - slow_cold, 0.27 V, 0.83 V (upper edge)
       - +65.2 pA, 2.10 nA
       - +44.9 pA, 1.49 nA
       - switch 1.03 pA; net margin +4.5 nA
     * - slow_cold, 0.27 V, 0.673 V (lower edge)
       - +105.5 pA, 2.23 nA
       - +74.7 pA, 1.57 nA
       - tripped load 21.4 pA
     * - slow_cold, 0.24 V, 0.83 V
       - +17.5 pA, 0.77 nA
       - +11.2 pA, 0.58 nA
       -
     * - slow_cold, 0.2 V, 0.83 V
       - -6.7 pA, 0.18 nA
       - -7.7 pA, 0.14 nA
       - net margin +11.5 nA
     * - tt, 0.3 V, 0.943 V (upper edge)
       - +2518 pA, 85.8 nA
       - +490 pA, 24.3 nA
       - switch 80.8 pA; net margin +66.1 nA
     * - tt, 0.3 V, 0.763 V (lower edge)
       - +3901 pA, 90.9 nA
       - +1067 pA, 25.5 nA
       - tripped load 404 pA
     * - tt, 0.2 V, 0.943 V
       - -468 pA, 4.0 nA
       - -19.5 pA, 3.8 nA
       -
     * - fast_hot, 0.3 V, 1.108 V (upper edge)
       - +1104 pA, 731.5 nA
       - -765 pA, 87.2 nA
       - switch 9180 pA; net margin +575 nA
     * - fast_hot, 0.6 V, 1.108 V
       - not run
       - +7709 pA, 510 nA
       - net margin -8.4 nA

  The second rail passes slow_cold: at the waiting point it gives 63 times
  the switch's draw at the upper edge and five times the tripped load at
  the lower edge, and draws 2.10 nA of the +4.5 nA margin. It fails tt and
  fast_hot on its draw, 85.8 nA against +66.1 nA and 731.5 nA against +575
  nA at 0.3 V, and at fast_hot its 1.10 nA at the upper edge is an eighth
  of the switch's draw. The third rail's footer brings tt within its
  margin (24.3 nA against +66.1 nA, with 6.1 times the switch's draw at
  the upper edge), but at fast_hot it starves the ring, so the rail does
  not reach the 1.108 V edge at vstore 0.3 or 0.5 V (-765 and -1198 pA),
  and at 0.6 V, where vstore waits, it gives 7.7 nA against the switch's
  9.18 nA for 510 nA drawn. Without a limiter it would take the rail past
  1.65 V at vstore 0.94 V: +6.95 nA into a rail held at 1.65 V at
  slow_cold for 1.10 uA, and +14.8 nA at tt for 1.28 uA.

  The fourth rail's limiter (two thick-oxide diodes and one thin one on a
  leakage sink, so its level tracks the corners) sits at 1.54, 1.44 and
  1.42 V by DC at slow_cold, tt and fast_hot and takes 0.18 pA at 0.83 V
  at slow_cold (scratch DC deck, plain ngspice on the kit's corner files).
  The fourth rail also turns the pump capacitors over, so that their
  bottom plates sit on the driven phases, and carries wire estimates on
  its pump nodes. With four stages that cost the rail its reach at
  slow_cold: with vstore at 0.27 V it gave 43.2 pA at 0.83 V but -20.5 pA
  at 1.0 V, and a run from 0.75 V did not trip in 30 ms, so a fifth stage
  was added. Below the limit the fourth rail gives 47.1 pA for 1.63 nA at
  slow_cold at 0.27 V and 0.83 V, 70.1 pA at 0.673 V and 17.7 pA at 1.05
  V, 624 pA for 25.8 nA at tt at 0.3 V and 0.943 V, and 5.35 nA for 511.8
  nA at fast_hot at 0.6 V and 1.108 V (start_mult, signoff sim, make
  start-mult). Runs of the rail with the latched switch and the start arms
  (start_rail, signoff sim, schematic, make start-mult) give:

  .. list-table::
     :header-rows: 1

     * - Corner, vstore, rail start
       - Trip, rail at the trip
       - Share drop, lowest after it
       - Highest rail
       - Draw, second half of the run
     * - slow_cold, 0.27 V, 0.75 V, 30 ms
       - 12.5 ms, 1.083 V
       - 309 mV, 0.774 V
       - 1.083 V
       - 1.600 nA
     * - slow_cold, 0.94 V, 0.6 V, 1 ms
       - 119 us, 1.632 V
       - 273 mV, 1.359 V
       - 1.632 V
       - 0.200 nA
     * - tt, 0.94 V, 0.6 V, 50 us
       - 28.1 us, 1.505 V
       - 296 mV, 1.209 V
       - 1.505 V
       - 155.6 nA
     * - fast_hot, 0.94 V, 0.6 V, 30 us
       - 12.4 us, 1.214 V
       - 105 mV, 1.109 V
       - 1.224 V, still rising
       - 1403 nA

  At slow_cold the detector trips 12.5 ms after the rail passes 0.75 V,
  with the rail at 1.083 V, not at its 0.83 V DC edge, because its nodes
  charge on femtoamperes. The rail then ends at 0.910 V with vstart on it,
  and the 309 mV share stays above the lower edge. From 0.3 to 0.75 V the
  balance points (106.5, 86.8, 75.5 and 70.1 pA at 0.3, 0.45, 0.55 and
  0.673 V) give about 3.0 ms into 0.52 pF, so the rail trips about 15.5 ms
  after it passes 0.3 V with vstore waiting at 0.27 V. At tt and vstore
  0.3 V the four-stage rail settled at 1.019 V within 500 us (1 mV in the
  last 100 us) with no trip, and the five-stage run, whose operating point
  started the rail at 0.04 V, did not trip within 500 us either, so tt's
  time to the trip is longer than these runs and is not known. At vstore
  0.94 V the limiter holds tt at 1.505 V, but at slow_cold its sink
  charges rg on 34 pA and the rail passes its 1.54 V level to 1.632 V, 18
  mV under the thin oxide's 1.65 V, before the ring stops (the run's
  operating point started the rail at 0.459 V, not 0.6 V). With four
  stages and no wire estimates it reached 1.692 V. At fast_hot the rail
  was still rising at 1.224 V when the 30 us run ended, with the ring
  drawing 1.40 uA, so its limited level and its draw there are not known
  from the run.

  With the latch, the switch's own ramp (start_ramp, signoff sim,
  schematic) trips at 0.895, 0.942 and 1.106 V at slow_cold, tt and
  fast_hot as before; the start gates' share takes the rail to 0.794,
  0.634 and 0.777 V and vstart stays on it, and vstart hands back to
  vstore 11 to 20 ns after the release with a dip of 37 to 42 mV. The
  switch's DC sweep (start_loads) did not converge at 141 and 189 of its
  points at slow_cold and tt with the latch's two states, so the loads
  above are those of the switch without it; the latch adds two thick-oxide
  devices and two 2 fF presets, and at fast_hot, where the sweep
  converged, it read the same loads within 0.01%.

  So the fourth rail wins its balance where slow_cold waits and trips
  there, and holds tt, but it is short at fast_hot with the coil at 0.9,
  where the switch's 9.18 nA at its 1.108 V edge is more than the starved
  multiplier gives, and its limiter lets slow_cold's rail reach 1.632 V at
  vstore 0.94 V, 18 mV under 1.65 V. The next rail needs a switch whose
  edge and draw fall at fast_hot, and a limiter that acts faster at
  slow_cold. None of the three is placed in the core, because the bank's
  start port that it needs is not landed (section 2, bank start port and
  the slow_cold operating point).
