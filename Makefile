# ----------------------------------------------------------------------------
# Makefile    build, simulate and sign off the zarect front end
# ----------------------------------------------------------------------------

BUILD    := build
RTL      := rtl/zarect_search.sv rtl/zarect_search_cosim.sv
IVERILOG := iverilog -g2012
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := $(BUILD)/layout/zarect_rectifier.gds $(BUILD)/layout/zarect_bank.gds $(BUILD)/layout/zarect_sense.gds
MERGED   := $(BUILD)/merged/zarect_rectifier.spice $(BUILD)/merged/zarect_bank.spice $(BUILD)/merged/zarect_sense.spice
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/$(BUILD)/flow
FLOW_DONE := $(FLOW_WORK)/results/ihp-sg13g2/zarect_search/base/6_final.odb
FLOW_SRC  := rtl/zarect_search.sv $(filter-out flow/slack.tcl,$(wildcard flow/*))
MODEL        := model/zarect_model.sv rtl/zarect_search.sv
MODEL_PARAMS := tests/cases/model_tt.params

.PHONY: all rtl layout merged flow flow-figures gates build-all logic-clocked logic-release front-end-levels system-settled step-error codemap-step compare-retry sim model test test-logic logic-model test-measure logic-figures signoff pending census uvlo-slow codemap startup bank-start start-rail start-mult model-bench stage-budget \
        datasheet-sweep datasheet-model calibration-trace uvlo-trace datasheet-runs datasheet-figures calibration-figure clean

all: rtl

# ---------------------------------------------------------------- search logic
rtl: $(BUILD)/rtl/zarect_search.vvp

$(BUILD)/rtl/zarect_search.vvp: $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $(RTL) -s zarect_search_cosim

$(BUILD)/rtl/search_tb.vvp: $(RTL) tests/logic/search_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $(RTL) tests/logic/search_tb.sv -s search_tb

$(BUILD)/rtl/reset_tb.vvp: $(RTL) tests/logic/reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $(RTL) tests/logic/reset_tb.sv -s reset_tb

$(BUILD)/rtl/release_tb.vvp: $(RTL) tests/logic/release_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $(RTL) tests/logic/release_tb.sv -s release_tb

$(BUILD)/rtl/zarect_model.vvp: $(MODEL)
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $(MODEL) -s zarect_model

$(BUILD)/rtl/power_good_tb.vvp: $(RTL) tests/logic/power_good_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $(RTL) tests/logic/power_good_tb.sv -s power_good_tb

$(BUILD)/rtl/model_tb.vvp: $(MODEL) tests/logic/model_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ $(MODEL) tests/logic/model_tb.sv -s model_tb

# The real-number model on the typed-in tt parameters, and the logic bench
# around it.
model: $(BUILD)/rtl/zarect_model.vvp
	vvp -n $(BUILD)/rtl/zarect_model.vvp +params=$(MODEL_PARAMS)

logic-model: $(BUILD)/rtl/model_tb.vvp
	vvp -n $(BUILD)/rtl/model_tb.vvp +params=$(MODEL_PARAMS)

test-logic: $(BUILD)/rtl/search_tb.vvp $(BUILD)/rtl/reset_tb.vvp $(BUILD)/rtl/release_tb.vvp \
            $(BUILD)/rtl/power_good_tb.vvp $(BUILD)/rtl/model_tb.vvp $(BUILD)/rtl/zarect_model.vvp \
            $(BUILD)/rtl/zarect_search.vvp
	vvp -n $(BUILD)/rtl/search_tb.vvp
	vvp -n $(BUILD)/rtl/reset_tb.vvp
	vvp -n $(BUILD)/rtl/release_tb.vvp
	vvp -n $(BUILD)/rtl/power_good_tb.vvp
	vvp -n $(BUILD)/rtl/model_tb.vvp +params=$(MODEL_PARAMS)
	tclsh tests/model_tests.tcl

# ---------------------------------------------------------------- logic flow
# The kit's stock OpenROAD flow on the search logic, one thread, into
# build/flow, and its worst slack over the slow and fast corners.
flow: $(FLOW_DONE)

$(FLOW_DONE): $(FLOW_SRC)
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) \
	  ZARECT_ROOT=$(CURDIR) NUM_CORES=1 > $(FLOW_WORK)/flow.log 2>&1 || \
	  { tail -40 $(FLOW_WORK)/flow.log; exit 1; }

flow-figures: flow
	@FLOW_HOME=$(FLOW_HOME) tclsh tools/flow_figures.tcl $(FLOW_WORK)

# ---------------------------------------------------------------- gate netlist
# The routed netlist on the kit's cell SPICE with its routed wiring, and its
# leakage equivalent in reset and frozen, summed from the cells' levels in an
# Icarus run of the netlist flattened onto the Liberty's functions.
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/zarect_search/base
CELL_SPICE   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELL_LIB     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
GATES        := $(BUILD)/logic/zarect_search_gates.sp $(BUILD)/logic/zarect_search_leak.sp \
                $(BUILD)/logic/zarect_search_frozen.sp $(BUILD)/logic/zarect_search_frozen_ic.sp

gates: $(GATES)

$(BUILD)/logic/zarect_search_gates.sp: $(FLOW_DONE) tools/gate_netlist.tcl
	@mkdir -p $(@D)
	tclsh tools/gate_netlist.tcl $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $(CELL_SPICE) $@

$(BUILD)/logic/zarect_search_flat.v: $(FLOW_DONE)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -p "read_liberty -ignore_miss_func $(CELL_LIB); read_verilog $(FLOW_RESULTS)/6_final.v; \
	  hierarchy -top zarect_search; flatten; write_verilog -noattr $@" > $(BUILD)/logic/flat.log 2>&1 || \
	  { cat $(BUILD)/logic/flat.log; exit 1; }

$(BUILD)/logic/states.vcd: $(BUILD)/logic/zarect_search_flat.v tools/logic_states_tb.sv
	$(IVERILOG) -o $(BUILD)/logic/states.vvp tools/logic_states_tb.sv $(BUILD)/logic/zarect_search_flat.v
	vvp -n $(BUILD)/logic/states.vvp +vcd=$@ | tee $(BUILD)/logic/states.log
	@grep -q 'frozen at code' $(BUILD)/logic/states.log || { rm -f $@; exit 1; }

$(BUILD)/logic/zarect_search_leak.sp: $(BUILD)/logic/states.vcd tools/logic_leak.tcl tools/gate_netlist.tcl
	tclsh tools/logic_leak.tcl $(FLOW_RESULTS)/6_final.v $(CELL_SPICE) $< $@ $(BUILD)/logic/zarect_search_frozen.sp

$(BUILD)/logic/zarect_search_frozen.sp $(BUILD)/logic/zarect_search_frozen_ic.sp: $(BUILD)/logic/zarect_search_leak.sp

# ---------------------------------------------------------------- layout
layout: $(LAYOUTS)

merged: $(MERGED)

# Magic leaves the rppd resistors' EXTBlock out of the GDS, so it is added
# after Magic has written the file; a layout with no resistor is left as
# written.
$(BUILD)/layout/%.gds: layout/%.tcl layout/procs.tcl tools/resistor_blocks.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > $(BUILD)/layout/$*.log 2>&1 || \
	  { cat $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; cat $(BUILD)/layout/$*.log; exit 1; }
	klayout -zz -rd gds=$@ -r tools/resistor_blocks.py >> $(BUILD)/layout/$*.log 2>&1 || \
	  { cat $(BUILD)/layout/$*.log; rm -f $@; exit 1; }

# Magic writes each finger as a device of its own, which doubles the compact
# models that every system run evaluates, so the whole-circuit benches take
# the drawn blocks with their fingers merged back (signoff/zarect.toml). The
# blocks' own configurations keep Magic's netlist, and their layout faults
# build the GDS alone, because signoff extract refuses a layout that does
# not match its schematic.
$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds tools/merge_fingers.tcl
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $* > $(BUILD)/merged/$*.log 2>&1 || \
	  { cat $(BUILD)/merged/$*.log; exit 1; }
	tclsh tools/merge_fingers.tcl $(BUILD)/extracted/$*.spice $@

# ---------------------------------------------------------------- measurements
# The datasheet cases run the model on the typed-in tt set.
test-measure: $(BUILD)/rtl/zarect_model.vvp
	tclsh tests/measure_tests.tcl
	tclsh tests/codemap_tests.tcl
	tclsh tests/fit_tests.tcl
	tclsh tests/stage_tests.tcl
	tclsh tests/spice_log_tests.tcl
	tclsh tests/settle_tests.tcl
	tclsh tests/start_balance_tests.tcl
	tclsh tests/flow_tests.tcl
	tclsh tests/census_tests.tcl
	tclsh tests/merge_tests.tcl
	tclsh tests/gate_tests.tcl
	tclsh tests/datasheet_tests.tcl

# The logic bench of signoff/zarect.toml: the reset test in Icarus, whose
# unknown_outputs line is a figure, and the bench around the model, whose
# failures line is the other. A model bench with failures still prints its
# count, so only a run that printed none fails here.
logic-figures: $(BUILD)/rtl/reset_tb.vvp $(BUILD)/rtl/model_tb.vvp
	@vvp -n $(BUILD)/rtl/reset_tb.vvp
	@vvp -n $(BUILD)/rtl/model_tb.vvp +params=$(MODEL_PARAMS) > $(BUILD)/rtl/model_tb.log 2>&1; \
	  grep '^failures = ' $(BUILD)/rtl/model_tb.log || { cat $(BUILD)/rtl/model_tb.log; exit 1; }

# ---------------------------------------------------------------- simulation
# The system bench at tt with the coil at nominal and -18 dBm, one run, with
# the frozen code and the delivered current.
sim: rtl layout merged gates
	signoff sim signoff/zarect.toml system --corner tt --samples 0 --at coil=1.0 --at pav_dbm=-18 | \
	  tee $(BUILD)/sim_system_tt.txt
	@grep -E 'frozen_code|iout_ua' $(BUILD)/sim_system_tt.txt

# The UVLO at 0.05 mV/us, a fifth of the bench's ramp, which isolates the
# dynamic part of each threshold. It judges no row, so its results are
# kept in the design notes.
uvlo-slow:
	@mkdir -p $(BUILD)
	@for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/zarect.toml uvlo --corner $$corner --samples 0 --at slow=5 | grep '^uvlo'; \
	done | tee $(BUILD)/uvlo_slow.txt

# The quasi-static start from zero, the whole staircase: vstore held at each
# level from 0.1 V to 0.9 V and at 0.94 V, every corner, coil 0.9, 1.0 and
# 1.1, each level its own 2 us run of about 6 CPU-minutes (90 runs), so it
# is a make target whose results are kept in the design notes.
# STARTUP_LEVELS, STARTUP_CORNERS and STARTUP_COILS pick a part of it.
STARTUP_LEVELS  ?= 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.94
STARTUP_CORNERS ?= tt slow_cold fast_hot
STARTUP_COILS   ?= 0.9 1.0 1.1
JOBS            ?= 8
startup: rtl layout merged gates
	@mkdir -p $(BUILD)/records/startup
	@for corner in $(STARTUP_CORNERS); do for coil in $(STARTUP_COILS); do for level in $(STARTUP_LEVELS); do \
	  echo $$corner $$coil $$level; done; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim signoff/zarect.toml startup --corner $$0 --samples 0 \
	    --at coil=$$1 --at vhold=$$2 --out $(BUILD)/records/startup/$$0_$$1_$$2 > /dev/null 2>&1; \
	    log=$$(ls $(BUILD)/records/startup/$$0_$$1_$$2/spec/startup/*/run.log 2>/dev/null); \
	    net=$$(test -n "$$log" && sed -n "s/^net_na = //p" $$log); \
	    last=$$(test -n "$$log" && sed -n "s/^net_last_na = //p" $$log); \
	    echo "$$0 coil $$1 vstore $$2 V: net $${net:-none} nA (last window $${last:-none} nA)"' | \
	  sort | tee $(BUILD)/records/startup.txt

# The first start rail alone, each bench at every corner, into build/records:
# the pump's load on rf, its DC balance and start time, the switch's draw
# from vrail and its ramp, and the pump's clamp at the rf peaks of -10 dBm
# with vstore at 0.9 V, with the clamp gate's level from a DC run at
# slow_cold and tt. Two runs at a time; about 40 CPU-minutes in all.
START_CLAMP := fast_hot:vhold=0.9,vpeak=0.645,vtest=1.55 fast_hot:vhold=0.9,vpeak=0.645,vtest=1.65 \
               tt:vhold=0.9,vpeak=0.705,vtest=1.65,vgate=0.399,tstop=1.2e-06 \
               slow_cold:vhold=0.9,vpeak=0.759,vtest=1.65,vgate=0.459,tstop=1.8e-06

start-rail: layout merged
	@mkdir -p $(BUILD)/records
	@for corner in tt slow_cold fast_hot; do \
	  for bench in start_pump_ac start_balance start_loads start_ramp; do \
	    rm -rf $(BUILD)/records/$${bench}_$$corner; \
	    signoff sim signoff/zarect.toml $$bench --corner $$corner --samples 0 \
	      --out $(BUILD)/records/$${bench}_$$corner > $(BUILD)/records/$${bench}_$$corner.txt 2>&1 & \
	    test $$bench = start_balance && wait; \
	  done; wait; \
	done
	@for point in $(START_CLAMP); do \
	  corner=$${point%%:*}; args=$$(echo $${point#*:} | sed 's/,/ --at /g'); name=$$(echo $$point | tr ':,=' '___'); \
	  signoff sim signoff/zarect.toml start_pump_clamp --corner $$corner --samples 0 --at $$args \
	    --out $(BUILD)/records/clamp_$$name > $(BUILD)/records/clamp_$$name.txt 2>&1; \
	done
	@grep -h -E '^(start_|zarect)' $(BUILD)/records/start_*.txt $(BUILD)/records/clamp_*.txt | tee $(BUILD)/records/start_rail.txt



# The start rail clocked from vstore, into build/records/start_mult: the
# multiplier's DC balance at held vstore and rail levels (corner:vstore:rail:
# run length), and the rail with the switch and the start arms from near its
# trip and at vstore 0.94 V, where the limiter holds it (corner:vstore:
# rail start:run length). About two CPU-hours in all.
START_MULT := slow_cold:0.2:0.83:5m slow_cold:0.24:0.83:3m slow_cold:0.27:0.3:2m slow_cold:0.27:0.45:2m \
              slow_cold:0.27:0.55:2m slow_cold:0.27:0.673:2m slow_cold:0.27:0.83:2m slow_cold:0.57:0.6:100u \
              slow_cold:0.57:0.83:100u slow_cold:0.57:1.0:100u tt:0.2:0.943:500u tt:0.3:0.4:200u tt:0.3:0.6:200u \
              tt:0.3:0.763:200u tt:0.3:0.943:200u tt:0.57:0.943:100u fast_hot:0.2:1.108:200u \
              fast_hot:0.3:0.858:100u fast_hot:0.3:1.108:100u fast_hot:0.5:0.9:50u fast_hot:0.5:1.108:50u \
              fast_hot:0.6:0.7:50u fast_hot:0.6:0.9:50u fast_hot:0.6:1.108:50u
START_RAIL := slow_cold:0.27:0.75:30m slow_cold:0.57:0.75:1m tt:0.3:0.85:500u slow_cold:0.94:0.6:1m tt:0.94:0.6:50u fast_hot:0.94:0.6:30u

start-mult:
	@mkdir -p $(BUILD)/records/start_mult
	@(for p in $(START_MULT); do echo start_mult vrail_dc $$p; done; \
	 for p in $(START_RAIL); do echo start_rail vrail_ic $$p; done) | tr ':' ' ' | \
	  xargs -P $(JOBS) -L 1 sh -c 'name=$$0_$$2_$$3_$$4; \
	    signoff sim signoff/zarect.toml $$0 --corner $$2 --samples 0 --at vhold=$$3 --at $$1=$$4 --at tstop=$$5 \
	      --out $(BUILD)/records/start_mult/$$name > $(BUILD)/records/start_mult/$$name.txt 2>&1; \
	    grep -h -E "^start_" $(BUILD)/records/start_mult/$$name.txt || echo "$$name: no figure"' | \
	  sort | tee $(BUILD)/records/start_mult.txt

# The bank's node at the start code and its neighbours at low vstore, from
# AC runs at slow_cold with the code lines and gates at vstore or on a 1.0 V
# supply for the bank alone (R27, R47). Twelve runs of a second each.
bank-start: layout merged
	@mkdir -p $(BUILD)/records/bank_start
	@for supply in 0 1.0; do for level in 0.1 0.3 0.5 0.7 0.9 1.0; do \
	  signoff sim signoff/zarect_bank.toml bank_start --corner slow_cold --samples 0 \
	    --at vlow=$$level --at vgate=$$supply --out $(BUILD)/records/bank_start/$${supply}_$$level > /dev/null 2>&1; \
	  log=$$(ls $(BUILD)/records/bank_start/$${supply}_$$level/spec/bank_start/*/run.log 2>/dev/null); \
	  test -n "$$log" && grep -q '^c_node_at_ff' $$log || { echo "bank-start: no figures at $$level V"; exit 1; }; \
	  echo "vstore $$level V, bank supply $$(sed -n 's/^bank_supply_v = //p' $$log) V:" \
	    $$(sed -n 's/^\(c_bank\|q_bank\|c_node\|q_node\)_\([a-z]*\)\(_ff\)\? = \(.*\)/\1_\2 \4/p' $$log); \
	done; done | tee $(BUILD)/records/bank_start.txt

# The routed logic clocked through a climb at every corner, 26 to 51
# CPU-minutes a corner at one thread, too long for CI, so its results are
# kept in the design notes and used by the model and the datasheet. The
# three corners run side by side, each into its own folder.
logic-clocked: rtl gates
	@mkdir -p $(BUILD)/records
	@for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/zarect.toml logic_clocked --corner $$corner --samples 0 \
	    --out $(BUILD)/records/clocked_$$corner > $(BUILD)/records/clocked_$$corner.txt 2>&1 & \
	done; wait
	@cat $(BUILD)/records/clocked_tt.txt $(BUILD)/records/clocked_slow_cold.txt \
	  $(BUILD)/records/clocked_fast_hot.txt | grep '^logic_clocked' | tee $(BUILD)/records/logic_clocked.txt
	@test $$(grep -c 'clocked_ua=' $(BUILD)/records/logic_clocked.txt) = 3 || \
	  { echo "logic-clocked: a corner gave no clocked current"; exit 1; }

# The routed logic and its supply switch through a release at every corner
# (R52): vstore from below the UVLO's falling threshold through the release,
# the rail's and the reset's timing, the held lines while locked and the
# first clocks after the reset. One run a corner, two side by side at most,
# too long for CI, so its results are kept in the design notes.
# LOGIC_RELEASE_CORNERS picks a part of it. A corner whose run printed no
# failure count, or a nonzero one, fails.
LOGIC_RELEASE_CORNERS ?= tt slow_cold fast_hot
logic-release: rtl gates
	@mkdir -p $(BUILD)/records
	@for corner in $(LOGIC_RELEASE_CORNERS); do echo $$corner; done | \
	  xargs -P 2 -L 1 sh -c 'rm -rf $(BUILD)/records/release_$$0; \
	    signoff sim signoff/zarect.toml logic_release --corner $$0 --samples 0 \
	      --out $(BUILD)/records/release_$$0 > $(BUILD)/records/release_$$0.txt 2>&1; true'
	@rm -f $(BUILD)/records/logic_release.txt; status=0; for corner in $(LOGIC_RELEASE_CORNERS); do \
	  log=$$(ls $(BUILD)/records/release_$$corner/spec/logic_release/*/run.log 2>/dev/null); \
	  failures=$$(test -n "$$log" && sed -n 's/^release_failures = //p' $$log); \
	  if test -z "$$failures"; then echo "$$corner: the run printed no figures" >> $(BUILD)/records/logic_release.txt; status=1; \
	  else echo "$$corner: $$(grep -E '^[a-z_]+ = ' $$log | tr '\n' ' ')" >> $(BUILD)/records/logic_release.txt; \
	    test "$$failures" = 0 || status=1; fi; \
	done; cat $(BUILD)/records/logic_release.txt; exit $$status

# The model bench's front end started cold and run 7 us at every corner
# and both of model_error's powers, six runs of about 20 CPU-minutes side by
# side. Their inner nodes' levels over the last window are what the judged
# runs of the model bench start from: tb/front_end_levels.txt, generated
# here and committed with this target.
LEVEL_RUNS := tt_-20 tt_-18 slow_cold_-20 slow_cold_-18 fast_hot_-20 fast_hot_-18

front-end-levels: rtl layout merged gates $(BUILD)/rtl/zarect_model.vvp
	@mkdir -p $(BUILD)/records
	@for run in $(LEVEL_RUNS); do \
	  corner=$${run%_*}; pav=$${run##*_}; rm -rf $(BUILD)/records/levels_$$run; \
	  signoff sim signoff/zarect.toml model_record --corner $$corner --samples 0 --at pav_dbm=$$pav \
	    --out $(BUILD)/records/levels_$$run > $(BUILD)/records/levels_$$run.txt 2>&1 & \
	done; wait
	@{ echo "# Generated by make front-end-levels (tools/model_bench.tcl record) from the"; \
	  echo "# model bench's front end started cold and run 7 us at each corner and power,"; \
	  echo "# at the model's code: each inner node's mean over the last 200 RF cycles."; \
	  echo "# corner  pav_dbm  code  node  level_v"; } > $(BUILD)/records/front_end_levels.txt
	@for run in $(LEVEL_RUNS); do \
	  file=$$(ls $(BUILD)/records/levels_$$run/spec/model_record/*/front_end_levels.txt 2>/dev/null); \
	  test -n "$$file" || { echo "front-end-levels: the $$run run wrote no levels"; exit 1; }; \
	  grep -h 'transistor_\|settled figure' $$(dirname $$file)/command.log | sed "s/^/$$run: /"; \
	  cat $$file >> $(BUILD)/records/front_end_levels.txt; \
	done
	@cp $(BUILD)/records/front_end_levels.txt tb/front_end_levels.txt

# The system bench run on past its window at every corner with the coil at
# 1.0 and -18 dBm, and its delivered current's settled value from three
# windows: a record outside CI, whose results are kept in the design notes.
system-settled: rtl layout merged gates
	@mkdir -p $(BUILD)/records
	@for corner in tt slow_cold fast_hot; do \
	  rm -rf $(BUILD)/records/settled_$$corner; \
	  signoff sim signoff/zarect.toml system_settled --corner $$corner --samples 0 --at coil=1.0 \
	    --at pav_dbm=-18 --out $(BUILD)/records/settled_$$corner > $(BUILD)/records/settled_$$corner.txt 2>&1 & \
	done; wait
	@rm -f $(BUILD)/records/system_settled.txt; for corner in tt slow_cold fast_hot; do \
	  log=$$(ls $(BUILD)/records/settled_$$corner/spec/system_settled/*/run.log 2>/dev/null); \
	  windows=$$(test -n "$$log" && sed -n 's/^settled_windows_ua = //p' $$log); \
	  test -n "$$windows" || { echo "system-settled: the $$corner run printed no windows"; exit 1; }; \
	  fit=$$(tclsh tools/settle.tcl 0.45 $$windows) || exit 1; \
	  { echo "windows $$windows uA"; echo "$$fit"; } | sed "s/^/$$corner: /" >> $(BUILD)/records/system_settled.txt; \
	done; cat $(BUILD)/records/system_settled.txt

# The system bench at slow_cold with the coil at 0.9 and -18 dBm at the CI
# step limit and at the fine step of the code map's record, side by side,
# each read over four periods of the clock's beat with the carrier: a
# record outside CI, whose results are kept in the design notes. The fine
# run takes a few CPU-hours.
BEAT_WINDOW := 1.7791574e-6
FINE_STEP   ?= 10p

step-error: rtl layout merged gates
	@mkdir -p $(BUILD)/records
	@for step in 40p $(FINE_STEP); do \
	  rm -rf $(BUILD)/records/step_$$step; \
	  signoff sim signoff/zarect.toml system --corner slow_cold --samples 0 --at coil=0.9 \
	    --at pav_dbm=-18 --at tmax=$$step --at window=$(BEAT_WINDOW) --out $(BUILD)/records/step_$$step \
	    > $(BUILD)/records/step_$$step.txt 2>&1 & \
	done; wait
	@for step in 40p $(FINE_STEP); do \
	  log=$$(ls $(BUILD)/records/step_$$step/spec/system/*/run.log 2>/dev/null); \
	  test -n "$$log" && grep -q '^iout_ua = ' $$log || { echo "step-error: the $$step run gave no delivered current"; exit 1; }; \
	  echo "step limit $$step: $$(grep -E '^(frozen_code|trials|iout_ua) = ' $$log | tr '\n' ' ')"; \
	done | tee $(BUILD)/records/step_error.txt

# The code map at slow_cold with the coil at 0.9, codes 18 to 21, at the
# fine step, and codes 19 and 20 at half of it, each over four beat periods
# (tools/codemap.tcl step). Six runs of about 45 CPU-minutes at 10 ps and
# 90 at 5 ps, side by side.
codemap-step: rtl layout merged gates
	@mkdir -p $(BUILD)/records
	tclsh tools/codemap.tcl step slow_cold 0.9 {18 19 20 21} $(FINE_STEP) {19 20} $(BEAT_WINDOW) | \
	  tee $(BUILD)/records/codemap_step.txt

# The whole front end at fixed codes from the expected peak minus 5 to plus 5,
# coil 0.9, 1.0 and 1.1, every corner, and the compare error limit that
# follows. Too long for CI, so its results are kept in the design notes.
codemap: rtl layout merged gates
	@mkdir -p $(BUILD)
	tclsh tools/codemap.tcl | tee $(BUILD)/codemap.txt

# The compare bench at the trim of the climb's retry, two codes under the
# skewed one, at every corner at its control level and at 1.0 V, the
# storage level of the system bench, with vsense at 0.2 V: the retry's trip
# point below a tie and its decisions. No row reads it.
compare-retry:
	@mkdir -p $(BUILD)/records
	@for corner in tt slow_cold fast_hot; do \
	  for supply in vctl 1.0; do \
	    at=$$(test $$supply = vctl || echo "--at vctl=$$supply"); \
	    signoff sim signoff/zarect.toml compare --corner $$corner --samples 0 --at vlevel=0.2 \
	      --at retry=1 $$at --out $(BUILD)/records/compare_retry_$${corner}_$$supply \
	      > $(BUILD)/records/compare_retry_$${corner}_$$supply.txt 2>&1; \
	    log=$$(ls $(BUILD)/records/compare_retry_$${corner}_$$supply/spec/compare/*/run.log 2>/dev/null); \
	    test -n "$$log" && grep -q '^trip_mv = ' $$log || { echo "compare-retry: $$corner at $$supply printed no trip point"; exit 1; }; \
	    echo "$$corner, vstore $$supply: $$(grep -E '^(trim_code|trip_mv|tie_better|tracked_tie_better|down_better) = ' $$log | tr '\n' ' ')"; \
	  done; \
	done | tee $(BUILD)/records/compare_retry.txt

# The model bench at every corner with the coil at nominal and -18 dBm: the
# fit, the model's code and current, and the front end held at that code.
model-bench: rtl layout merged gates $(BUILD)/rtl/zarect_model.vvp
	@mkdir -p $(BUILD)
	@for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/zarect.toml model --corner $$corner --samples 0 --at coil=1.0 \
	    --at pav_dbm=-18 | grep '^model'; \
	done | tee $(BUILD)/model_bench.txt

# The rectifier's stage count and diode width at equal node budget: each
# candidate's capacitance on rf, the coil that leaves the node 12 LSB above
# code 0 at slow_cold, and the model fitted to its own diodes at every
# corner (tools/stage_budget.tcl), two runs at a time. The results are kept
# in the design notes.
stage-budget: layout merged $(BUILD)/rtl/zarect_model.vvp
	@mkdir -p $(BUILD)
	tclsh tools/stage_budget.tcl $(BUILD)/stage_budget > $(BUILD)/stage_budget.txt 2>&1 || \
	  { cat $(BUILD)/stage_budget.txt; exit 1; }
	@cat $(BUILD)/stage_budget.txt

# ---------------------------------------------------------------- datasheet
# The runs behind the datasheet's figures, kept under build/datasheet, and
# the figures drawn from them into doc/figures. The sweep is nine system runs
# at tt of 6 to 10 CPU-minutes each, too long for CI. signoff sim exits 1
# when a row is missed, which the sweep's low powers and the model bench's
# slow_cold point at -20 dBm do, so its status is printed and
# datasheet-figures checks every run that it reads.
DATASHEET        := $(BUILD)/datasheet
DATASHEET_POWERS := -22,-20,-18,-16,-14,-12,-10
DATASHEET_JOBS   ?= 1

datasheet-sweep: rtl layout merged gates
	@mkdir -p $(DATASHEET)
	signoff sim signoff/zarect.toml system -j $(DATASHEET_JOBS) --corner tt --samples 0 \
	  --at coil=1.0 --at pav_dbm=$(DATASHEET_POWERS) --out $(DATASHEET)/power > $(DATASHEET)/power.txt 2>&1; \
	  status=$$?; cat $(DATASHEET)/power.txt; echo "signoff sim exited with $$status"
	signoff sim signoff/zarect.toml system -j $(DATASHEET_JOBS) --corner tt --samples 0 \
	  --at coil=0.9,1.1 --at pav_dbm=-18 --out $(DATASHEET)/coil > $(DATASHEET)/coil.txt 2>&1; \
	  status=$$?; cat $(DATASHEET)/coil.txt; echo "signoff sim exited with $$status"

datasheet-model: rtl layout merged gates $(BUILD)/rtl/zarect_model.vvp
	@mkdir -p $(DATASHEET)
	@for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/zarect.toml model -j $(DATASHEET_JOBS) --corner $$corner --samples 0 \
	    --at coil=1.0 --out $(DATASHEET)/model_$$corner > $(DATASHEET)/model_$$corner.txt 2>&1; \
	  status=$$?; cat $(DATASHEET)/model_$$corner.txt; echo "signoff sim exited with $$status"; \
	done

# No row reads the trace benches, so any failure of theirs is a broken run.
calibration-trace: rtl layout merged gates
	@mkdir -p $(DATASHEET)
	signoff sim signoff/zarect.toml calibration_trace --corner tt --samples 0 --at coil=0.9 \
	  --at pav_dbm=-18 --out $(DATASHEET)/calibration > $(DATASHEET)/calibration.txt 2>&1 || \
	  { cat $(DATASHEET)/calibration.txt; exit 1; }
	@cat $(DATASHEET)/calibration.txt

uvlo-trace:
	@mkdir -p $(DATASHEET)
	signoff sim signoff/zarect.toml uvlo_trace --corner tt --samples 0 --out $(DATASHEET)/uvlo \
	  > $(DATASHEET)/uvlo.txt 2>&1 || { cat $(DATASHEET)/uvlo.txt; exit 1; }
	@cat $(DATASHEET)/uvlo.txt

datasheet-runs: datasheet-sweep datasheet-model calibration-trace uvlo-trace

datasheet-figures: layout $(BUILD)/rtl/zarect_model.vvp
	tclsh tools/datasheet_figures.tcl $(DATASHEET) doc/figures

# The calibration trace's figure alone, from make calibration-trace.
calibration-figure:
	tclsh tools/datasheet_figures.tcl $(DATASHEET) doc/figures calibration

# ---------------------------------------------------------------- sign-off
# The configurations run side by side, each into its own log, which is
# printed whole once all have ended. Each runs one job a core. Thirteen jobs
# on eight cores started every system run at once, but read each run's CPU
# 20% to 30% above the same deck with fewer jobs than cores, which the census
# counts against the budget of a two-core machine.
CORES        := $(shell nproc)
SIGNOFF_JOBS ?= $(CORES)

signoff: rtl layout merged gates
	@mkdir -p $(BUILD)/logs
	@for config in $(CONFIGS); do \
	  ( signoff run -j $(SIGNOFF_JOBS) $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1; \
	    echo $$? > $(BUILD)/logs/$$(basename $$config .toml).status ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat $(BUILD)/logs/$$name.log; \
	  test "$$(cat $(BUILD)/logs/$$name.status)" = 0 || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# ngspice's CPU time for every run of the last sign-off, summed by bench.
census:
	@tclsh tools/census.tcl $(BUILD)/signoff

# The flow runs beside the layouts, because the logic benches need its routed
# netlist before the sign-off starts. The stock flow's own steps race when
# made in parallel, so it is made with one job.
build-all:
	@$(MAKE) --no-print-directory -j4 rtl layout merged gates

test: build-all
	@$(MAKE) --no-print-directory test-logic test-measure
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory census || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD)
