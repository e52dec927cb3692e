PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ps_bias ps_ls_top ps_ls_bot ps_sw_a ps_sw_b
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ps_sw_a ps_ls_top
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/%.merged.spice)
PYTHON_EXE ?= python3

.PHONY: all deps netlist layout extracted pictures cosim models burst test clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# tt's vdd and v5 from the limits file, for make burst
TT_SUPPLY := $(shell python3 -c 'import tomllib; c = {k["name"]: k for k in tomllib.load(open("signoff/plate_swing.limits.toml", "rb"))["corner"]}["tt"]; print(float(c["params"]["v5"]), float(c["vdd"]))')
BURST_RUN := build/signoff/plate_swing.sim.burst/spec/burst/tt_v5_$(word 1,$(TT_SUPPLY))_vdd_$(word 2,$(TT_SUPPLY))

all: netlist layout extracted cosim models

# PYTHON PACKAGES
deps:
	python3 -m pip install -q --root-user-action=ignore -r requirements.txt

# MAIN JOB
# signoff sim exits non-zero while a row of the burst is unmet, which the rows it prints
# show, so the plot is made whenever the simulation wrote its record. The burst needs
# neither the flow nor the model. The two --at hold vdd and v5 at tt's values, since signoff sim
# would also run the burst of the split-supply rows.
burst: deps netlist extracted cosim build/models/ps_junctions.spice
	rm -f $(BURST_RUN)/burst.raw build/burst_tt.png
	signoff sim signoff/plate_swing.toml burst --corner tt --at vdd=$(word 2,$(TT_SUPPLY)) --at v5=$(word 1,$(TT_SUPPLY)) --samples 0 || echo "burst: signoff sim exit $$?, see the rows above"
	@test -s $(BURST_RUN)/burst.raw || { echo "burst: the simulation wrote no record"; exit 1; }
	python3 -m measure.plot $(BURST_RUN)/burst.raw build/burst_tt.png "burst at tt (extracted core)"
	@echo "plot: build/burst_tt.png"

# CI
test: deps all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	python3 -m pytest -q tests

cosim: build/cosim/ps_seq_cosim.so

models: build/models/ps_junctions.spice

layout: $(LAYOUTS)

extracted: $(EXTRACTED)

pictures: $(DRAWN:%=doc/layout_%.png)

netlist: $(NETLISTS)

# xschem comments out the top-level .subckt lines unless lvs_netlist is set,
# and lvs_netlist drops the junction areas, so the plain netlist is uncommented here.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# Magic keeps running after a Tcl error in batch mode, so the GDS is removed first
# and its absence stops the build.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "$@ not written, see build/layout/$*.log"; exit 1; }

# The models configuration simulates the drawn cells from signoff's own extraction with
# each transistor's fingers merged back into one device.
build/extracted/%.merged.spice: build/layout/%.gds build/xschem/%.spice
	signoff extract signoff/plate_swing_core.toml $* > build/layout/$*.extract.log 2>&1
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# The kit's p-well to deep n-well diode with rs and ik scaled like its capacitance.
build/models/ps_junctions.spice: spice/junctions.py
	python3 spice/junctions.py $@

# vlnggen names the library after a .v source and finds none among .sv files,
# so its output (.so) is renamed here.
build/cosim/ps_seq_cosim.so: rtl/ps_seq.sv rtl/ps_seq_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module ps_seq_cosim $(abspath $^) > vlnggen.log 2>&1
	mv build/cosim/.so $@

clean:
	rm -rf build

# CPU TIME
# Each bench's time at each corner, from the first to the last file of its run folders in the
# last `signoff run` of the models configuration.
.PHONY: cpu-time
cpu-time:
	python3 -m measure.cpu_time build/signoff/plate_swing

# CROSSINGS
# Each block's shortest bench at the crossings of the specification's
# ranges outside the CI corners. Not part of CI; doc/crossings.md records a run.
CROSSING_CORNERS := ss_cold_high ff_hot_low ff_cold ff_passives_high ss_passives_low tt_split ss_cold_split ss_hot_split ff_cold_split ff_hot_split ss_cold_split_reverse ss_hot_split_reverse
CROSSING_BENCHES := bias ls_top ls_top_ramp ls_bot switches

.PHONY: crossings datasheet
crossings: deps all
	@mkdir -p build/crossings
	@echo $(CROSSING_BENCHES) | tr ' ' '\n' | xargs -P 3 -I BENCH sh -c \
	  'for corner in $(CROSSING_CORNERS); do signoff sim crossings/plate_swing_crossings.toml BENCH --corner $$corner --samples 0 > build/crossings/BENCH.$$corner.log 2>&1; echo "BENCH $$corner exit $$?"; done'
	@grep -h "^row " build/crossings/*.log | grep -v " met " || true

# SEQUENCER FLOW
# The kit's stock OpenROAD flow works under build/flow, so nothing is written into
# FLOW_HOME or the source tree.
FLOW_HOME ?= /opt/orfs/flow
FLOW_RESULTS := build/flow/results/sky130hd/ps_seq/base

.PHONY: flow
all: flow

flow: $(FLOW_RESULTS)/6_final.v build/flow/ps_seq_gates.spice

$(FLOW_RESULTS)/6_final.v: rtl/ps_seq.sv flow/config.mk flow/ps_seq.sdc
	rm -rf build/flow/logs build/flow/objects build/flow/reports build/flow/results
	@mkdir -p build/flow
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath build/flow) finish \
	  > build/flow/flow.log 2>&1 || { tail -20 build/flow/flow.log; exit 1; }
	@test -s $@ || { echo "$@ not written, see build/flow/flow.log"; exit 1; }

build/flow/ps_seq_gates.spice: $(FLOW_RESULTS)/6_final.v flow/netlist.py
	python3 -m flow.netlist $< $(FLOW_RESULTS)/6_final.spef $@

# DATASHEET
# Figures and tables of doc/datasheet.md from the last `signoff run` of the models
# configuration (build/signoff/plate_swing) and a wake-up run at tt. Not part of CI.
SPEC_RUN := build/signoff/plate_swing/spec
WAKE_RUN := build/signoff/plate_swing_datasheet.sim.wake/spec/wake/tt
RUN_NAME ?= the last signoff run of signoff/plate_swing.toml

datasheet: deps all
	signoff sim datasheet/plate_swing_datasheet.toml wake --corner tt --samples 0
	python3 -m datasheet.figures wake $(WAKE_RUN)/wake.raw doc/wake_tt.png
	python3 -m datasheet.figures corners $(SPEC_RUN) doc/corners.png
	python3 -m datasheet.figures table signoff/plate_swing.toml $(SPEC_RUN) doc/electrical.md --run "$(RUN_NAME)"
	python3 -m measure.plot $(SPEC_RUN)/burst/tt/burst.raw doc/burst_tt.png "burst at tt (extracted core)"

# MODEL
# The Verilog-A model of the output stage, for OpenVAF. The power record and the spectrum
# run it with the constants that the model bench fits at tt. Neither is part of CI;
# doc/model_power_record.md and doc/model_spectrum.md record a run.
MODEL_OSDI := build/models/plate_swing.osdi
MODEL_RUN := build/signoff/plate_swing.sim.model/spec/model/tt

.PHONY: power-record spectrum model-tt

models: $(MODEL_OSDI)

$(MODEL_OSDI): model/plate_swing.va
	@mkdir -p build/models
	openvaf $< -o $@ > build/models/plate_swing.log 2>&1 || { cat build/models/plate_swing.log; exit 1; }

model-tt: deps all
	signoff sim signoff/plate_swing.toml model --corner tt --samples 0

power-record: model-tt
	python3 -m model.record $(MODEL_RUN) doc/model_power_record.md doc/model_power_record.png

spectrum: model-tt
	python3 -m model.spectrum $(MODEL_RUN) doc/model_spectrum.md doc/model_spectrum.png

# SEQUENCER AT TRANSISTOR LEVEL
# The burst bench with the sequencer from the flow as kit transistors. Not part of CI,
# because a run takes far longer than the CI benches.
.PHONY: gates
gates: deps all
	signoff sim gates/plate_swing_gates.toml burst_gates --corner tt --samples 0

# RESETS INSIDE TOP PULSES
# Pin resets that cut the set pulse of burst clock 1, 41 or 61, in one burst or in the second
# of two back to back, and one just after the make of clock 41, from either latch state, at
# tt and ff_cold. Not part of CI; doc/resets.md records a run.
RESET_CASES := reset_in_pulse/cut=1 reset_in_pulse/cut=41 reset_in_pulse/cut=61 \
  reset_in_pulse/cut=41/burst=2 reset_in_pulse/cut=61/burst=2 reset_after_make
RESET_CORNERS := tt ff_cold
RESET_JOBS ?= 3
# At ff_cold the A_LO set pulse cut 0.7 ns after its clock still makes A_LO, so it is also cut at 0.5 ns.
RESET_EARLY := reset_in_pulse/cut=61/after=0.5 reset_in_pulse/cut=61/burst=2/after=0.5
RESET_RUNS := $(foreach case,$(RESET_CASES),$(foreach corner,$(RESET_CORNERS),$(foreach flipped,0 1,$(case)/flipped=$(flipped):$(corner)))) \
  $(foreach case,$(RESET_EARLY),$(foreach corner,$(filter ff_cold,$(RESET_CORNERS)),$(foreach flipped,0 1,$(case)/flipped=$(flipped):$(corner))))

.PHONY: resets
resets: deps netlist extracted cosim build/models/ps_junctions.spice
	@mkdir -p build/resets
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with local changes'), $$(date -u '+%d %B %Y')" > build/resets/stamp.txt
	@echo $(RESET_RUNS) | tr ' ' '\n' | xargs -P $(RESET_JOBS) -I RUN sh -c \
	  'case=$${1%%:*}; corner=$${1#*:}; bench=$${case%%/*}; name=$$(echo $$case | tr "/=" ".-"); \
	  signoff sim resets/plate_swing_resets.toml $$bench --corner $$corner --samples 0 \
	    $$(echo $${case#*/} | tr "/" "\n" | sed "s/^/--at /") --out build/resets/$$name.$$corner \
	    > build/resets/$$name.$$corner.log 2>&1; echo "$$case $$corner exit $$?"' sh RUN

# MUTATION SCORE
# mutmut mutates measure/ in a copy of the tree under build/mutants and runs the tests
# there, so the work tree is never modified. Not part of CI; doc/mutants.md records a run.
MUTANTS_DIR := build/mutants
MUTANTS_CHILDREN ?= 2
MUTMUT_PATHS := source_paths = measure\nalso_copy =\n  model\n  flow\n  datasheet\n  spice\n  signoff\n
MUTMUT_CONFIG := [mutmut]\n$(MUTMUT_PATHS)pytest_add_cli_args_test_selection = tests\nuse_git_change_detection = false\n

.PHONY: mutants
mutants:
	python3 -m pip install -q --root-user-action=ignore -r requirements.txt -r requirements-mutants.txt
	@mkdir -p build && { git status --porcelain; git diff; } > build/mutants_tree_before.txt
	rm -rf $(MUTANTS_DIR) && mkdir -p $(MUTANTS_DIR)
	git ls-files --cached --others --exclude-standard -- measure tests model flow datasheet spice signoff \
	  | tar -cf - -T - | tar -xf - -C $(MUTANTS_DIR)
	printf '$(MUTMUT_CONFIG)' > $(MUTANTS_DIR)/setup.cfg
	cd $(MUTANTS_DIR) && python3 -m mutmut run --max-children $(MUTANTS_CHILDREN) > run.log 2>&1 \
	  || { tail -20 run.log; exit 1; }
	cd $(MUTANTS_DIR) && python3 -m mutmut results --all true > results.txt && python3 -m mutmut export-cicd-stats
	cd $(MUTANTS_DIR) && for name in $$(awk '$$2 == "survived" {sub(":", "", $$1); print $$1}' results.txt); do \
	  python3 -m mutmut show $$name; done > survivors.diff
	python3 -c 'import json; s = json.load(open("$(MUTANTS_DIR)/mutants/mutmut-cicd-stats.json")); \
	  print("mutants {total}, killed {killed}, survived {survived}, timeout {timeout}, suspicious {suspicious}, skipped {skipped}, no tests {no_tests}".format(**s)); \
	  print("score {:.1f} %".format(100.0 * s["killed"] / s["total"]))' | tee $(MUTANTS_DIR)/score.txt
	@{ git status --porcelain; git diff; } | cmp -s - build/mutants_tree_before.txt || { echo "the work tree was modified"; exit 1; }
	@echo "survivors: $(MUTANTS_DIR)/survivors.diff"

# RAIL ORDERS
# Each rail order of benches/sequencing.sp at three corners, two runs at a time, and the
# table of doc/sequencing_runs.md from their figures. Not part of CI.
SEQUENCING_ORDERS := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
SEQUENCING_CORNERS := tt ss_cold ff_cold
SEQUENCING_JOBS ?= 2
# ff_hot only for v9 lagging, v4 leading and v9 falling first, which ngspice stops at the other corners.
SEQUENCING_RUNS := $(foreach corner,$(SEQUENCING_CORNERS),$(foreach order,$(SEQUENCING_ORDERS),$(order):$(corner))) 4:ff_hot 7:ff_hot 14:ff_hot

.PHONY: sequencing sequencing-gates
sequencing: deps all
	@mkdir -p build/sequencing
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with local changes'), $$(date -u '+%d %B %Y')" > build/sequencing/stamp.txt
	@echo $(SEQUENCING_RUNS) | tr ' ' '\n' | xargs -P $(SEQUENCING_JOBS) -I RUN sh -c \
	  'order=$${1%%:*}; corner=$${1#*:}; signoff sim sequencing/plate_swing_sequencing.toml sequencing --corner $$corner --samples 0 --at order=$$order --out build/sequencing/o$$order.$$corner > build/sequencing/o$$order.$$corner.log 2>&1; echo "order $$order $$corner exit $$?"' sh RUN
	python3 -m sequencing.table build/sequencing doc/sequencing_runs.md

# vdd last with the gate-level sequencer: wake latch clear, set, and set with rst_n low.
sequencing-gates: deps all
	@mkdir -p build/sequencing
	@for case in 0 1 2; do signoff sim sequencing/plate_swing_sequencing.toml sequencing_gates --corner tt --samples 0 --at case=$$case --out build/sequencing/gates$$case.tt; done

# SLEEP CURRENT BY MODEL SET
# The sleep bench at ff_hot and at the Liberty's fast hot corner (100 C, 1.95 V), with the
# kit's continuous model set that signoff simulates and with its binned set, and the
# Liberty's leakage of the sequencer's cells, and the power_gate bench with either set.
# Not part of CI; doc/sleep_model_sets.md records a run.
SLEEP_RUNS := sleep:ff_hot sleep_binned:ff_hot sleep:ff_liberty sleep_binned:ff_liberty power_gate:ff_hot power_gate_binned:ff_hot
SLEEP_JOBS ?= 3
SLEEP_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

.PHONY: sleep-binned
sleep-binned: deps all
	@mkdir -p build/sleep_binned
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc' || echo ' with local changes'), $$(date -u '+%d %B %Y')" > build/sleep_binned/stamp.txt
	python3 -m flow.leakage $(SLEEP_LIBERTY) build/flow/ps_seq_gates.spice | tee build/sleep_binned/liberty.txt
	@echo $(SLEEP_RUNS) | tr ' ' '\n' | xargs -P $(SLEEP_JOBS) -I RUN sh -c \
	  'bench=$${1%%:*}; corner=$${1#*:}; signoff sim gates/plate_swing_sleep_binned.toml $$bench --corner $$corner --samples 0 \
	    --out build/sleep_binned/$$bench.$$corner > build/sleep_binned/$$bench.$$corner.log 2>&1; echo "$$bench $$corner exit $$?"' sh RUN
	@grep -h "^sleep\|^power_gate" build/sleep_binned/*.log
