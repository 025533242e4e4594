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
 antenna 50R   coil 113 nH, Q 30   pad 60 fF   rf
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
  generators and simulated from its extraction.
- 5-bit binary-weighted bank of 1.6 um MIM units (4.1 fF) with nMOS switches,
  drawn in one array inside a ring of dummy units and simulated from its
  extraction, LSB 2.7 to 3.4 fF over the corners, tuned code 14.9 at tt
  with the stated 60 fF pad and the 113 nH coil. Each off drain is clamped near vstore by a diode-connected pMOS, so
  no arm's capacitance drifts after a code change.
- Replica detector with a 50 ns bleed and a 20 ns ripple filter, enabled only
  during the search.
- Track-and-hold with a StrongARM comparator and SR latch with no bias
  current. Its leakage is 1.5 nA at tt and 1.0 V and 72 nA at fast_hot and
  1.3 V (the compare bench's earlier version, run by hand, schematic). The hold capacitors sit mostly on a
  boost node, so that the pair decides from 20 mV of vsense, where a
  detuned start code leaves it. A five-bit trim of gate-capacitor units on
  the pair's drains cancels its offset. The logic sets it before the climb
  and adds the tie skew, one trim code, after its search.
- UVLO with a compensated 43 Mohm rhigh divider and a switched tap, untrimmed.
- Start-up hill-climb in SystemVerilog, run in ngspice through d_cosim with
  Icarus, that tracks the start level, searches the compare's trim code
  (three clocks a bit), climbs, freezes and gates its
  clock. A NAND3 with uvlo_ok next to its output and a preset capacitor to
  vstore keeps the logic unclocked below the release.
- Real-number SystemVerilog model of the stage equilibrium, the input
  resistance, the L-match with the bank, the climb through the product
  logic and the charging step from zero, fitted at each corner from the
  rectifier's own diodes and the bank's AC run.

## 2. Results

The table gives each figure with the run that made it and whether it comes
from the schematic (kit devices with junction areas and estimated wire
loads) or an extracted layout. The rectifier and the bank are drawn, so
every bench that carries them simulates their extraction, with the sense
detector, compare and UVLO still schematic. The whole-circuit benches take
the extraction with the fingers that Magic splits merged back into copies
of one finger (tools/merge_fingers.tcl), which reads every figure of the
bank bench as Magic's netlist does. The system figures come from the
clean-clone `.ci/run` of commit b052b9a (empty HOME, 8 cores, nothing
else running), whose build and `make test` took 1118 s of wall-clock time.
Its system run at tt with the coil at nominal took 5.8 CPU-minutes on one
thread, and the longest, slow_cold with the coil at 1.1, 9.9. The system
bench integrates with the trapezoidal rule, which reads the match's
amplitude without the numerical damping of Gear's, at reltol 2e-4 with a
40 ps step. Against reference runs of the same decks at reltol 1e-4 and
trtol 1 it froze at the same code after the same trials and read the
delivered current 0.6% high at tt and 1.3% high at slow_cold, with the
coil at nominal (design notes, section 2, CI time by block).
No figure includes the search logic's own supply current,
because its gate netlist does not run on the kit's cell SPICE yet.

| Figure | Condition | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|
| Delivered current, typical | tt, coil 1.0, -18 dBm, frozen at code 14 after 3 trials, trim code 16 | | 2.01 uA | | at least 1.0 uA | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Delivered current, fast_hot | coil 1.0, frozen at code 16 after 2 trials, trim code 16 | | 2.84 uA | | at least 1.0 uA | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Delivered current, detuned | tt, coil 0.9, frozen at code 22 after 8 trials, trim code 16 | | 1.58 uA | | at least 0.9 uA | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Efficiency, stretch | tt, coil 1.0, -10 dBm, 17.3 uA at code 11 | | 17.3% | | 30% (stretch, missed; gates nothing) | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Delivered current, slow_cold | coil 1.0, frozen at code 12 after 5 trials, trim code 16 | | 1.23 uA | | at least 1.0 uA | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Calibration time | every system run at -18 dBm, trim search included | 2.89 us (fast_hot, coil 1.0) | 3.28 us (tt, coil 1.0) | 6.90 us (slow_cold, coil 1.1) | at most 12 us | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Held start level minus vsense | coil 1.0, -18 dBm, three corners | 0.0051 mV | | 0.029 mV | within 0.3 mV (R13) | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| clk_g rises while uvlo_ok is low | coil 1.0, -18 dBm, three corners | | 0 | | none (R16) | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Delivered current, detuned | slow_cold, coil 1.1, frozen at code 5 after 12 trials, trim code 16 | | 1.61 uA | | at least 0.9 uA | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Delivered current, detuned | coil 0.9 and 1.1 at tt and fast_hot (codes 22, 6, 25 and 8) | 1.58 uA | | 3.03 uA | at least 0.9 uA | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Delivered current, detuned | slow_cold, coil 0.9, frozen at code 20 after 6 trials, trim code 16 | | 0.755 uA | | at least 0.9 uA (missed) | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Delivered current, mismatch | tt, 3 samples, frozen at code 14, trim codes 16, 12 and 17 | 1.99 uA | | 2.02 uA | at least 1.0 uA | system, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Code map, coil 1.0, -18 dBm | tt codes 10 to 20, slow_cold codes 10 to 15, fast_hot codes 13 to 23 | 1.179 uA peak (slow_cold, code 12) | 1.951 uA peak (tt, code 14) | 2.779 uA peak (fast_hot, code 16) | compare error limit: 2.45 mV (slow_cold, code 10), 14.71 mV (tt, code 20), none at fast_hot | make codemap's script and signoff sim at fixed codes, trtol 1, extracted rectifier and bank |
| Best code, detuned | slow_cold, coil 0.9, code 19 | | 0.632 uA | | at least 0.9 uA (missed) | codemap, signoff sim at fixed codes, extracted rectifier and bank, at ngspice's default trtol, which reads about 10% low; the system run froze at code 20 with 0.722 uA |
| Start-up, net current into vstore | 0.1 V to 0.9 V on vstore, logic in reset, coil 1.0 | -128 nA (slow_cold, 0.5 V, trtol 7, schematic bank, 116 nH) | +25 nA (tt, 0.4 V) | +1.51 uA (fast_hot, 0.3 V) | positive (missed at slow_cold) | make startup's runs, signoff sim, extracted rectifier and bank, trtol 1 unless named |
| Start-up, detuned | slow_cold, coil 0.9 and 1.1 | -160 nA | | -154 nA | positive (missed) | make startup, extracted rectifier, schematic bank, 116 nH |
| UVLO rising threshold | three corners, 30 samples each (first cut) | 0.892 V | 0.903 V | 0.911 V | 0.86 to 0.94 V | uvlo, schematic |
| UVLO hysteresis | three corners, 30 samples each (first cut) | 97.0 mV | 97.8 mV | 105.8 mV | 60 to 120 mV | uvlo, schematic |
| UVLO threshold, dynamic part | 0.05 against 0.25 mV/us, three corners | 1.7 mV | | 1.9 mV | 3 mV budget | make uvlo-slow, schematic |
| uvlo_ok at vstore 1.3 V | three corners | 1.0 of vstore | | | at least 0.9 | uvlo, signoff sim, schematic |
| Storage draw once frozen | tt, RF off, 2 to 4 us after the freeze | | 59.5 nA | | at most 150 nA | idle, clean-clone .ci/run of commit b052b9a, extracted rectifier and bank |
| Drawn rectifier alone, tuned shunt | -18 dBm, 113 nH, slow_cold | 1.50 uA | | | at least 1.0 uA | rectifier_match, clean-clone .ci/run of commit b052b9a, extracted |
| Rectifier input capacitance | three corners, 0.57 V at rf | 88.9 fF | | 90.0 fF | at most 100 fF (R1) | rectifier, signoff sim, extracted |
| Bank margins around the tuned node | 113 nH, three corners | 12.7 LSB | | 18.3 LSB | at least 12 LSB (R8) | bank, signoff sim, extracted bank and rectifier |
| Bank range, coil at 0.9 and 1.1 | 113 nH, three corners | 2.5 LSB | | 6.4 LSB | at least 1 LSB | bank, signoff sim, extracted bank and rectifier |
| Lowest off-arm Q | slow_cold, code 0 | | 296 | | at least 200 (R25) | bank, signoff sim, extracted bank and rectifier |
| Bank capacitance 200 ns after the MSB turns off | -18 and -10 dBm, three corners | 0.0040 LSB | | 0.030 LSB | within 0.1 LSB (R14) | bank_step, clean-clone .ci/run of commit b052b9a, extracted bank and rectifier |
| Sense fall time constant | each corner's tuned amplitude | 44.1 ns | | 55.5 ns | at most 60 ns (R22) | sense_step, clean-clone .ci/run of commit b052b9a, schematic |
| Sense ripple, peak to peak | each corner's tuned amplitude | 0.093 mV | | 0.267 mV | at most 0.3 mV (R17) | sense_step, clean-clone .ci/run of commit b052b9a, schematic |
| Sense load change, en high to low | each corner's tuned amplitude | 0.24 LSB | | 0.46 LSB | at most 0.3 LSB (missed at fast_hot) | sense_step, clean-clone .ci/run of commit b052b9a, schematic |
| Compare decisions at the error limit | +1.5 mV, -1.5 mV, a tie and a tracked tie at the logic's held ages; vsense 0.2, 0.4 and 0.6 V; vstore at vctl; three corners, no mismatch | all right | | | every decision right | compare, signoff sim, schematic |
| Compare trip point above a tie, first trial, trimmed | same runs, trim search ending at code 16 | 0.06 mV | | 0.69 mV (fast_hot, 1.3 V, 0.2 V) | positive, so a tie reads not better | compare, signoff sim, schematic |
| Compare trim step per code | vsense 0.4 V, codes 0 to 31 | 0.17 mV (slow_cold) | 0.53 mV (tt) | 0.96 mV (fast_hot) | | compare, signoff sim, schematic |
| Compare decision time at the error limit | same runs | 1.3 ns | | 7.7 ns | at most 20 ns | compare, clean-clone .ci/run of commit b052b9a, schematic |
| Compare tracking error after one clock | 3 mV step, same runs | 0.05 mV | | 1.52 mV (slow_cold, 0.78 V, 0.4 V) | within 0.3 mV (missed at slow_cold, 0.4 and 0.6 V) | compare, clean-clone .ci/run of commit b052b9a, schematic |
| Compare input-referred error, trimmed | tt, 0.4 V, 30 samples, 3 sigma, sampling noise estimate included | | 1.27 mV | | at most 1.5 mV | compare, clean-clone .ci/run of commit b052b9a, schematic |
| Search logic, worst slack | stock OpenROAD flow, slow and fast corners, 5% derate, 100 ns clock | 0.062 ns hold (fast) | | 76.74 ns setup (slow) | at least 0 ns | flow, clean-clone .ci/run of commit b052b9a, routed gate netlist |
| Search logic, routing violations | same run | | 0 | | none | flow, clean-clone .ci/run of commit b052b9a, routed gate netlist |
| Logic bench around the model | peaks above, below and at both ends, a flat response, a brown-out and the trial limit | | 0 failures of 197 checks | | no failure | logic, clean-clone .ci/run of commit b052b9a, model with typed-in tt parameters |
| Model, calibrated code against its own 32-code sweep | coil 0.9, 1.0 and 1.1, -18 dBm, three corners, six fitted diodes and the bank (codes 23, 14, 6 at tt, 20, 12, 5 at slow_cold, 26, 16, 8 at fast_hot) | 100% | | 100% | at least 85% | model, clean-clone .ci/run of commit b052b9a, fitted to the extracted rectifier and bank |
| Model current lost with the compare error forced to +2.5 mV and -2.5 mV | coil 0.9, 1.0 and 1.1, -18 dBm, three corners | 1.3% (slow_cold, coil 1.0) | 2.5% (tt, coil 1.0) | 6.4% (fast_hot, coil 1.0) | recorded (R4), no limit | model, clean-clone .ci/run of commit b052b9a |
| Model against the front end at its code | coil 1.0, -18 and -20 dBm, three corners | +2.93% (tt, -18 dBm) | +5.18% (fast_hot, -18 dBm) | +11.99% (fast_hot, -20 dBm) | within 15% (missed at slow_cold, -20 dBm, where the front end delivers -17 nA against the model's 98 nA) | model, clean-clone .ci/run of commit b052b9a, fitted to the extracted rectifier and bank |

Rows that are not met, and every part not built yet, are listed in
`signoff/pending`, which CI prints.

## 3. Interface

The top cell `zarect_top` has the ports below. Every control block takes its
supply from vstore.

| Port | Direction | Description |
|---|---|---|
| rf | in | RF node after the off-chip coil, on a bond pad (60 fF stated for pad, bond and board terminal) |
| vstore | inout | rectifier output, supply of every control block |
| vss | - | ground and substrate |
| clk | in | 10 MHz clock, 0 to 1.0 V, 2 ns edges |
| vref | in | 0.50 V reference through 10 kohm |
| ibias | in | 10 nA bias current, drawn from vstore |

The start code is the parameter START_CODE of `rtl/zarect_search.sv` (15, the bank's computed tuned code at tt with the coil at nominal).

## 4. Use

`make layout` draws the rectifier and the bank in Magic from the kit's device generators
(build/layout). `make sim` runs the system bench at tt with the coil at
nominal and -18 dBm, and prints the frozen code and the delivered current.
`make model` runs the real-number model (model/zarect_model.sv) on a
parameter file, with its 32-code sweep, its climb through the product logic
and its charging step from zero. The bench model of signoff/zarect.toml
(tools/model_bench.tcl) fits the model at each corner from DC sweeps of the
rectifier's six diodes, each at its own store levels, the pump capacitors'
division and the bank's AC run, runs the model's climb with the compare
error forced to +2.5 mV and -2.5 mV, and runs the front end at the model's
code for model_error. `make test` runs the project's own tests
(the logic benches in Icarus, one of them around the model, and the
known-answer cases of the bench measurements, the code map, the diode fit,
the model's parameter reader, the flow's figures and the CPU census), then
`signoff run` on every configuration in `signoff/`, then prints the census
and `signoff/pending`. `make startup`, `make uvlo-slow` and `make codemap` run
records too long or too wide for CI, whose results are kept in the design
notes. `make flow-figures` takes the search logic through the kit's stock
OpenROAD flow (flow/, one thread, into build/flow) and prints its worst
setup and hold slack over the slow and fast corners and its routing
violations, which the bench flow of signoff/zarect.toml judges.

The system bench is the longest run. The configuration has 13 system runs
of 3.8 to 7.8 us of simulated time, 71.6 us in all. The bench keeps
ngspice's own trtol of 7 with xtrtol, which the XSPICE instances would
lower to 1, and holds the step at 40 ps, where the trapezoidal rule's
frequency warping moves the match by less than a code (at 50 ps it moved
the tt run's frozen code by one). Every setting was
checked against a reference run at reltol 1e-4 and trtol 1 at tt and
slow_cold (design notes, section 2, CI time on two cores, CI time with
merged fingers and CI time by block). `make census`
prints ngspice's CPU time for every run of the last sign-off, summed by
bench, and `make test` prints it after the sign-off.

The CI time meets its wall-clock targets but not its CPU budget of 200
CPU-minutes. The
clean-clone CI run of commit 5184284 on 8 cores took 1773 s from its build
to its end, and its census came to 222.1 CPU-minutes of ngspice, 157.2 of
them in the 13 system runs, with the longest run 16.9 CPU-minutes (system,
slow_cold, coil 1.1). The two runs before it, with the same benches,
came to 201.4 and 199.3, and the same deck reads its CPU up to 15% apart
from one run to the next with eight runs sharing the cores. The census by
bench is in the design notes, section 2, and whole in doc/census.txt.
A clean-clone run of the same commit restricted to two cores (taskset -c
0,1, so two sign-off jobs) passed and printed 6218 s (104 minutes), inside
CI's 120. Its census came to 200.2 CPU-minutes, 138.3 of them in the system
runs, and its longest run to 15.02 (slow_cold, coil 1.1), both just above
their budgets, with other work on the other six cores (design notes,
section 2).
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
names.

| Fault | Kind | Planted | Caught by |
|---|---|---|---|
| search_direction | logic | the climb tests for the downward direction before it turns | logic_bench |
| compare_latch_swap | circuit | the SR latch takes the StrongARM's outputs the wrong way round | compare_down |
| bank_msb_weight | circuit, a figure of the model | the bank's most significant arm has eight units, in the schematic and the layout | model_code (13.8% at tt with the coil at 0.9, signoff sim on a patched copy) |
| bank_msb_half | layout | the schematic's most significant arm has eight units, the layout sixteen | LVS of zarect_bank |
| rectifier_pump_quarter | layout | the pump capacitors are drawn at a quarter of their area | LVS of zarect_rectifier |

The project also needs ngspice with XSPICE and its Icarus bridge (ivlng),
Icarus Verilog, Tcl and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run`
installs Make, Tcl and Git from Debian's packages and stops when one of the
machine's own tools is missing.
