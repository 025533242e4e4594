# zarect

zarect is a 915 MHz batteryless RF power front end for IHP SG13G2, built at
transistor level for a body-worn sensor patch. A three-stage Dickson
rectifier, drawn and extracted, charges the storage node through an L-match
whose shunt arm is a 5-bit MIM capacitor bank, also drawn and extracted. On
a body the coil and antenna drift by about 10%, so the bank is retuned at
every start-up. When the storage node passes 0.90 V the UVLO releases a hill-climb, written in SystemVerilog, that compares
the level of a small replica detector at each code with the held level of
the last. It stops when neither neighbouring code is better, then freezes the
code and gates its own clock and sense path.

```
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
```

## 1. Key features

- Three-stage Dickson rectifier of 10 um by 0.3 um diode-connected nMOS, with
  bulk to vss and no isolation well, drawn in Magic from the kit's device
  generators and simulated from its extraction. Its 14.5 um pump
  capacitors have their top plates on rf, and each pump node sits on the
  middle diffusion of both its diodes, so the rectifier puts 72.4 fF on rf
  at tt.
- 5-bit binary-weighted bank of 1.54 um MIM units (3.8 fF) with 2.1 um nMOS
  switches a unit, drawn in one array inside a ring of dummy units and
  simulated from its extraction, LSB 2.45 to 3.07 fF over the corners,
  on-arm Q 83.7 at slow_cold, tuned code 14.2 at tt with the stated 60 fF
  pad and the 122 nH coil. Each off drain is clamped near vstore by a diode-connected pMOS, so
  no arm's capacitance drifts after a code change.
- Replica detector with a 50 ns bleed and a 20 ns ripple filter, enabled only
  during the search, drawn in Magic and simulated from its extraction. Its
  pump capacitor's plates put about 6 fF more on rf than the schematic's
  estimated wiring, so the coil is 122 nH.
- Track-and-hold with a StrongARM comparator and SR latch with no bias
  current. Each side tracks through one nMOS whose gate is lifted by about
  three quarters of vstore while it tracks, so the held level follows
  vsense within 0.17 mV after one clock from 20 mV to 0.6 V at every
  corner. Its leakage is 1.5 nA at tt and 1.0 V and 72 nA at fast_hot and
  1.3 V (an earlier version of the compare bench, run once outside CI as a plain ngspice deck on the kit's corner models, schematic). The hold capacitors sit mostly on a
  boost node, so that the pair decides from 20 mV of vsense, where a
  detuned start code leaves it. A five-bit trim of gate-capacitor units on
  the pair's drains cancels its offset. The logic sets it before the climb
  and adds the tie skew, one trim code, after its search.
- UVLO with a compensated 43 Mohm rhigh divider and a switched tap, untrimmed.
- Start-up hill-climb in SystemVerilog, run in ngspice through d_cosim with
  Icarus, that tracks the start level, searches the compare's trim code
  (three clocks a bit), climbs, freezes and gates its
  clock. The replica's own load on rf while it is enabled puts its optimum
  below the load's, so a climb upwards retries its first code that reads
  not better once with the trim two codes lower, where a near-tie reads
  better. A NAND3 with uvlo_ok next to its output and a preset capacitor to
  vstore keeps the logic unclocked below the release.
- Logic supply switch: a pMOS header gives the logic its own rail from
  the release on and holds it at vss below it, the logic's reset waits
  for a power-good of that rail, and while the front end is locked every
  line into a block's inverters is held, the code lines at the start
  code.
- The logic's routed netlist from the kit's stock OpenROAD flow (361
  cells) runs on the kit's cell SPICE: frozen in the idle bench, and
  through a climb in a recorded run, where it draws 14.7 uA at tt from
  release to freeze. The system and startup benches carry its generated
  leakage equivalent of eight devices, within 2.3% of the netlist at every
  corner. A 2.2 nF storage capacitor is stated for the calibration,
  sized on the 113 nH node; on the 122 nH node with the logic's supply
  switch, the climb from code 12 and its retry the same estimate needs
  2.72 nF, at fast_hot with the coil at 0.9, and 2.85 nF from a run at a
  10 ps step (datasheet, section 3.2).
- Real-number SystemVerilog model of the stage equilibrium, the input
  resistance, the L-match with the bank, the climb through the product
  logic and the charging step from zero and on through the calibration with
  the logic's clocked current, fitted at each corner from the rectifier's
  own diodes and the bank's AC run, and judged against the front end
  settled from recorded levels, within +1.1% to +8.7% at every corner and
  power.

## 2. Results

The table gives one headline figure for each row of the specification, with
the run that made it and whether it comes from the model, the schematic (kit
devices with junction areas and estimated wire loads) or an extracted
layout. The rectifier, the bank and the sense detector are drawn, so every
bench that carries them simulates their extraction, with the fingers that
Magic splits merged back into copies of one finger (tools/merge_fingers.tcl),
and the compare block, the UVLO and the supply switch are still schematic. The system and
model figures come from signoff sim runs of commit 6d60106 at CI's own
points and settings, the detuned figures from system runs at a 10 ps
step, and the other figures from the clean-clone `.ci/run` of commit
c073abe (empty HOME, 8 cores, nothing else on the machine), the first with
the drawn sense detector, the 122 nH coil and the boosted track switches.
The system bench integrates with the trapezoidal rule at reltol 2e-4 with
a 40 ps step, with a 1e12 ohm shunt on every node for its operating point.
Against reference runs of the b052b9a decks at reltol 1e-4 and trtol 1 it
froze at the same code after the same trials and read the delivered
current 0.6% high at tt and 1.3% high at slow_cold, with the coil at
nominal (design notes, section 2, CI time by block). On a flank the
40 ps step reads high: the trapezoidal rule's warping moves the tuned
node by about 0.8 LSB, and at slow_cold with the coil at 0.9 code 19
delivers 0.868 uA at 10 ps, where halving the step moves a fixed code by
at most 0.45%, against CI's 0.922 uA there (make codemap-step and make
step-error, design notes, section 3, code map at the fine step). The
detuned row therefore comes from system runs at 10 ps, which froze at
CI's code or one above it and read 0.5% to 1.6% under CI's runs. It reads the delivered
current 0.8 us after the freeze, over two bench clock periods of the
current averaged over one RF cycle, where a run on past it put the figure
within 0.63% of its settled value at every corner, below it (make
system-settled, design notes, section 3, system bench settled). The delivered
figures are net of the search logic's frozen leakage, through its
equivalent, and the storage draw includes its routed netlist. The logic's
clocked current between release and freeze is in no system figure,
because the system bench runs it through d_cosim, which draws nothing
(datasheet, section 3.2). The zarect
datasheet (doc/datasheet.rst) gives every other figure (section 3), the
figures of delivered current against power and coil, a calibration trace,
the UVLO's loop and the layouts (section 4), and the limitations (section
5).

| Row | Condition | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Delivered current | -18 dBm, coil 1.0, three corners, after calibration, read 0.8 us after the freeze, 40 ps step | 1.37 uA (slow_cold, code 11) | 2.06 uA (tt, code 13) | 2.06 uA (tt; fast_hot 1.39 uA at code 16, where the logic's frozen leakage is largest) | at least 1.0 uA | system, signoff sim of commit 6d60106, extracted rectifier, bank and sense detector |
| Delivered current, detuned | -18 dBm, coil 0.9 and 1.1, three corners, after calibration, 10 ps step, read over four periods of the clock's beat with the carrier | missed under mismatch: 0.889 uA in one of three samples at slow_cold, coil 0.9, code 20, where the nominal run gives 0.909 uA | | 2.32 uA (tt, coil 1.1, code 6) | at least 0.9 uA | system, signoff sim of commit 6d60106 with make step-error's settings, extracted rectifier, bank and sense detector |
| Calibration time | every system run at -18 dBm, trim search included, climb from code 12, 40 ps step | 3.28 us (tt, coil 1.0) | 3.28 us (tt, coil 1.0) | 8.10 us (fast_hot, coil 0.9, 15 trials) | at most 12 us | system, signoff sim of commit 6d60106 at every corner and coil, extracted rectifier, bank and sense detector |
| UVLO rising threshold | three corners, 30 samples each | 0.894 V | 0.903 V | 0.912 V | 0.86 to 0.94 V | uvlo, clean-clone .ci/run of commit c073abe, schematic |
| UVLO hysteresis | three corners, 30 samples each | 97.2 mV | 97.8 mV | 103.9 mV | 60 to 120 mV | uvlo, clean-clone .ci/run of commit c073abe, schematic |
| Storage draw once frozen | tt, RF off, routed logic frozen at code 12 | | 100.2 nA | | at most 150 nA | idle, signoff sim of commit 6d60106, extracted rectifier, bank and sense detector, routed logic on the kit's cells |
| Model, calibrated code against its own 32-code sweep | coil 0.9, 1.0 and 1.1, -18 dBm, three corners | 99.5% (fast_hot, coil 0.9, code 27 against 26) | | 100% | at least 85% | model, signoff sim of commit 6d60106, fitted to the extracted rectifier and bank |
| Model against the front end at its code | coil 1.0, -18 and -20 dBm, three corners, front end settled from recorded levels | +1.18% (slow_cold, -18 dBm) | +1.80% (tt, -18 dBm) | +10.36% (fast_hot, -20 dBm) | within 15% | model, signoff sim of commit 6d60106, fitted to the extracted rectifier and bank |
| Efficiency, stretch | tt, coil 1.0, -10 dBm, 16.85 uA at code 10 | | 16.9% | | 30% (stretch, missed; gates nothing) | system, signoff sim of commit 6d60106, extracted rectifier, bank and sense detector |
| Start from zero | -18 dBm, three corners, coil 0.9, 1.0 and 1.1, vstore held from 0.1 V to 0.94 V, logic unpowered | not met: -35.3 nA (slow_cold, coil 0.9, 0.5 V, start code driven from vstore, 125 nH node) | with every arm off vstore waits near 0.28 V (slow_cold, coil 0.9, rf peak 0.309 V), between 0.3 and 0.6 V (tt) and just below 0.6 V (fast_hot); four start rails to drive the start code from there were judged by their DC balance, and the best, a multiplier clocked from vstore (schematic, not in the core), trips at slow_cold with the coil at 0.9 but does not reach its trip at fast_hot where vstore waits (signoff/pending) | | net current into vstore positive at every level (project row, not in CI) | startup bench (make startup) and a copy of it with every arm off, signoff sim outside CI, extracted rectifier, bank and sense detector |

Rows that are not met, and every part not built yet, are listed in
`signoff/pending`, which CI prints.

## 3. Interface

The top cell `zarect_top` has the ports below. Every control block takes its
supply from vstore.

| Port | Direction | Description |
|---|---|---|
| rf | in | RF node after the off-chip coil, on a bond pad (60 fF stated for pad, bond and board terminal) |
| vstore | inout | rectifier output, supply of every control block, with a 2.2 nF storage capacitor to vss |
| vss | - | ground and substrate |
| clk | in | 10 MHz clock, 0 to 1.0 V, 2 ns edges |
| vref | in | 0.50 V reference through 10 kohm |
| ibias | in | 10 nA bias current, drawn from vstore |

The start code is the parameter START_CODE of `rtl/zarect_search.sv` (12, the one code run that keeps every coil charging at 0.9 V at every corner). The supply switch holds the same code on the bank below the release (`cells/zarect_logic_supply.sp`), and the d_cosim wrapper sets no start code of its own, so the program that zarect_top loads starts there too. A model test fails unless the logic, the model, the switch and that compiled program agree.

## 4. Use

`make layout` draws the rectifier, the bank and the sense detector in Magic from the kit's device generators
(build/layout). `make gates` takes the search logic through the kit's stock
OpenROAD flow and writes its routed netlist on the kit's cell SPICE with
the routed wiring (tools/gate_netlist.tcl), and its leakage equivalent in
reset and frozen with the frozen state's initial conditions
(tools/logic_leak.tcl), all under build/logic. `make sim` runs the system bench at tt with the coil at
nominal and -18 dBm, and prints the frozen code and the delivered current.
`make model` runs the real-number model (model/zarect_model.sv) on a
parameter file, with its 32-code sweep, its climb through the product logic
and its charging step from zero. The bench model of signoff/zarect.toml
(tools/model_bench.tcl) fits the model at each corner from DC sweeps of the
rectifier's six diodes, each at its own store levels, the pump capacitors'
division and the bank's AC run, runs the model's climb with the compare
error forced to +2.5 mV and -2.5 mV, and runs the front end at the model's
code for model_error. That run starts from the inner nodes' levels that a
7 us cold run of the same netlist recorded (`make front-end-levels`, which
writes tb/front_end_levels.txt), and gives a figure only where three
windows 0.3 us apart fit a settling curve with a correction within 1% of
the settled figure (tools/settle.tcl). `make test` runs the project's own tests
(the logic benches in Icarus, one of them around the model, and the
known-answer cases of the bench measurements, the code map, the diode fit,
the settling extrapolation and its windows, the model's parameter reader,
the flow's figures, the gate netlist and its leakage solve, and the CPU
census), then
`signoff run` on every configuration in `signoff/`, then prints the census
and `signoff/pending`. `make startup` (the start-up staircase, each level its own run), `make bank-start` (the bank's start state in AC at low vstore), `make start-rail` (the first start rail, a pump from rf and its trip switch, each alone on its schematic at every corner, not placed in the core), `make start-mult` (the start rail clocked from vstore: its DC balance at held levels and runs of the rail with its switch and the start arms, on schematics, not placed in the core), `make stage-budget` (the rectifier's stage count and diode width at equal node budget, by the model), `make step-error` (the system bench at slow_cold with the coil at 0.9 at the CI step and a finer one), `make codemap-step` (the code map at slow_cold with the coil at 0.9, codes 18 to 21, at the fine step and half of it), `make compare-retry` (the compare bench at the trim of the climb's retry), `make uvlo-slow`, `make codemap`,
`make logic-clocked` (the routed logic clocked through a climb at every
corner, 26 to 51 CPU-minutes a corner, the three side by side), `make logic-release` (the routed logic and its supply switch through a release, one run a corner),
`make front-end-levels` and `make system-settled` (the system bench run on
by two more windows at every corner, with the settled value of its
delivered current) run
records too long or too wide for CI, whose results are kept in the design
notes. `make datasheet-runs` makes the runs behind the datasheet's figures
under build/datasheet (nine system runs at tt, the model bench at each
corner and the two trace benches, 96.5 CPU-minutes for commit 6d60106
beside other runs on this host), and
`make datasheet-figures` draws them into doc/figures with ImageMagick and
KLayout (`make calibration-figure` the calibration trace alone). Its nine
system runs took 67.4 CPU-minutes of that. `make flow-figures` takes the search logic through the kit's stock
OpenROAD flow (flow/, one thread, into build/flow) and prints its worst
setup and hold slack over the slow and fast corners and its routing
violations, which the bench flow of signoff/zarect.toml judges.

The system bench is the longest run. The configuration has 13 system runs
of 4.2 to 8.3 us of simulated time, 78.4 us in all. The bench keeps
ngspice's own trtol of 7 with xtrtol, which the XSPICE instances would
lower to 1, and holds the step at 40 ps, where the trapezoidal rule's
frequency warping moves the match by less than a code (at 50 ps it moved
the tt run's frozen code by one). Every setting was
checked against a reference run at reltol 1e-4 and trtol 1 at tt and
slow_cold (design notes, section 2, CI time on two cores, CI time with
merged fingers and CI time by block). `make census`
prints ngspice's CPU time for every run of the last sign-off, summed by
bench, and `make test` prints it after the sign-off.

The clean-clone CI run of commit d8f81d1 on 8 cores, with nothing else on
the machine, took 1525 s from its build to its end, and its census came
to 148.0 CPU-minutes of ngspice, 102.9 of them in the 13 system runs and
15.7 in the model bench, with the longest run 11.6 (system, fast_hot,
coil 0.9) CPU-minutes, against budgets of 35 minutes, 150 CPU-minutes
and 15 CPU-minutes a system run. The climb's retry added a trial to every
climb upwards that accepted a step, and no cut elsewhere pays for it: the census of commit
c073abe was 138.2 CPU-minutes in 1286 s (design notes, section 2, CI time
with the climb's retry). The system bench reads its delivered
current 0.8 us after the freeze in place of 1.25 us, and the model bench's
windows stand 0.3 us apart in place of 0.45 us, each against its settled
record, which pays for the logic's supply switch, the compare latch's
reset input and the drawn detector's own configuration (design notes,
section 2, CI time with the drawn detector). A clean-clone run of commit
bf9e5f5, whose circuits and benches equal those of d8f81d1, restricted to
two cores (taskset -c 0,1, two sign-off jobs, nothing else on those cores)
passed in 4872 s (81 minutes), inside CI's 120, with a census of
147.7 CPU-minutes.
The census by bench is in the design
notes, section 2. Its census is whole in doc/census.txt.
`make test` runs one sign-off job a core for each configuration
(SIGNOFF_JOBS in the Makefile), because more jobs than cores read each
run's CPU 20% to 30% higher.
A CI run that passes prints its own wall-clock time as its last line.

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on the
machine, which judges every row of `signoff/zarect.toml` over corners and
mismatch. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

Planted faults are patches in tests/faults/ that the sign-off applies to a
copy of the project, and each must be caught by the row that the table
names. The catches named are from the clean-clone CI run of commit
ac1da08.

| Fault | Kind | Planted | Caught by |
|---|---|---|---|
| search_direction | logic | the climb tests for the downward direction before it turns | logic_bench |
| compare_latch_swap | circuit | the SR latch takes the StrongARM's outputs the wrong way round | compare_down, at every corner and level |
| bank_msb_weight | circuit, a figure of the model | the bank's most significant arm has eight units, in the schematic and the layout | model_code, with the coil at 0.9 at every corner (down to 15.3% at slow_cold) |
| bank_msb_half | layout | the schematic's most significant arm has eight units, the layout sixteen | LVS of zarect_bank |
| rectifier_pump_quarter | layout | the pump capacitors are drawn at a quarter of their area | LVS of zarect_rectifier |

The project also needs ngspice with XSPICE and its Icarus bridge (ivlng),
Icarus Verilog, Tcl and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run`
installs Make, Tcl and Git from Debian's packages and stops when one of the
machine's own tools is missing.
