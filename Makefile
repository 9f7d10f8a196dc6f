XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/biquad.toml

LEAVES := jb_ota jb_bias jb_testsw jb_limiter jb_comparator jb_control
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
TYPICAL := ac stab noise power power_hold osc thd startup comparator comparator_noise limiter qratio qscreen qscreen_later qscreen_raised qscreen_lowered
CROSSINGS := slow_hot fast_hot_low_supply fast_cold slow_passives_low fast_passives_high
CROSSING_BENCHES := ac stab startup osc power power_hold comparator comparator_noise limiter qratio input_move model

.PHONY: all netlists layout extracted model logic plot typical crossings counter_runs counter_q_runs study study_mutations \
	study_inputs faults fault_transistors curves test clean

all: netlists layout extracted model logic

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked for its subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# LAYOUT
# Magic goes on reading stdin after a script error, so it reads /dev/null and the GDS is checked.
layout: build/layout/jb_ota.gds

build/layout/jb_ota.gds: layout/jb_ota.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/jb_ota.log 2>&1
	@test -s $@ || { tail -20 build/layout/jb_ota.log; echo "no layout in $@"; exit 1; }

# Magic's extraction has one transistor per finger; the benches simulate it with the fingers merged.
# The kit's rules leave metal4-to-metal3 overlap inside every MIM, which is taken off first.
EXTRACTED := build/extracted/jb_ota.merged.spice
MAGIC_TECH ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech

extracted: $(EXTRACTED)

# signoff/ota.toml names the merged netlist as its extraction, which does not exist yet here.
build/extracted/jb_ota.spice: build/layout/jb_ota.gds build/xschem/jb_ota.spice
	signoff extract -D own_extraction= signoff/ota.toml jb_ota

build/extracted/jb_ota.shielded.spice: build/extracted/jb_ota.spice layout/mim_overlap.py
	$(PYTHON) layout/mim_overlap.py $(MAGIC_TECH) $< $@

$(EXTRACTED): build/extracted/jb_ota.shielded.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

# VERILOG-A MODEL
model: build/model/jb_biquad.osdi

build/model/jb_biquad.osdi: model/jb_biquad.va
	@mkdir -p build/model
	openvaf $< -o $@

# COUNTER
logic: build/logic/reset_bench.vvp build/logic/obt_counter_cosim.vvp build/logic/exact_count_bench.vvp

build/logic/%.vvp: logic/%.sv rtl/obt_counter.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ rtl/obt_counter.sv $<

plot: build/layout/jb_ota.gds
	$(PYTHON_EXE) layout/plot.py

# TYPICAL BENCHES AND RESULT TABLE
typical: netlists layout extracted model
	@for bench in $(TYPICAL); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/signoff/typical.$$bench || exit 1; \
	done
	@cat build/signoff/typical.*/spec/table.md

# CROSSINGS, OUTSIDE CI
# One run per bench and crossing; `make -k -j6 crossings` goes on after a miss, so that the whole
# set is recorded, and fails at the end. A run's folder holds its table and log.
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/signoff/crossings.$(bench).$(corner)/done))

crossings: $(CROSSING_RUNS)
	@cat $(CROSSING_RUNS:done=spec/table.md)

build/signoff/crossings.%/done: $(NETLISTS) $(EXTRACTED) build/model/jb_biquad.osdi
	@rm -f $@
	signoff sim sweeps/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--samples 0 --out $(@D) > $(@D).log 2>&1 || { tail -5 $(@D).log; exit 1; }
	@touch $@

# COUNTER AGAINST THE TRANSISTORS, OUTSIDE CI
# One run goes through both settings and takes two to three hours, so `make -j3 counter_runs` runs the
# three corners side by side and `make counter_q_runs` runs tt alone. COUNTER_LIMITS names another
# limits file, for example tests/cases/counter_limits.txt while the study's file holds no ratio limits.
COUNTER_LIMITS ?= study/limits.txt
COUNTER_RUNS := $(foreach corner,tt ss_cold ff_hot,build/signoff/counter.$(corner)/done)

counter_runs: $(COUNTER_RUNS)
	@cat $(COUNTER_RUNS:done=spec/table.md)

counter_q_runs: build/signoff/counter.tt/done
	@cat build/signoff/counter.tt/spec/table.md

build/signoff/counter.%/done: $(NETLISTS) $(EXTRACTED) build/model/jb_biquad.osdi logic $(COUNTER_LIMITS)
	@rm -f $@
	signoff sim sweeps/counter.toml counter --corner $* --samples 0 -D counter_limits=$(COUNTER_LIMITS) \
		--out $(@D) > $(@D).log 2>&1 || { tail -5 $(@D).log; exit 1; }
	@touch $@

# COUNT-LIMIT STUDY AND DATASHEET CURVES
# The study writes study/report.md, study/limits.txt and study/count_histogram.png, all committed.
# It runs on two cores and takes about ten minutes.
study:
	$(PYTHON) study/study.py

# The study's tests against eight kinds of mutation of its code, each on a scratch copy; writes
# study/mutations.md, which the report takes in.
study_mutations:
	$(PYTHON) study/mutations.py

# Inputs of the study, outside CI: the model bench at the process, temperature, supply and passives
# runs of sweeps/study.toml and at the crossings, the resistor unit over temperature, and the osc
# bench's mismatch run. Each run keeps its command beside it, and study/collect.py copies the printed
# figures into study/inputs. Run it as `make -j2 study_inputs` at most: the model bench runs its
# transistors alongside its block runs, and the mismatch run, which waits for every other run, takes
# two cores.
STUDY_MODEL_RUNS := tt ss_nominal ff_nominal tt_cold_low_supply tt_cold tt_cold_high_supply tt_low_supply \
	tt_high_supply tt_hot_low_supply tt_hot tt_hot_high_supply ss_cold ff_hot \
	res_high_nominal res_low_nominal res_high_hot res_low_hot res_high_cold res_low_cold $(CROSSINGS)
STUDY_MODEL_DONE := $(STUDY_MODEL_RUNS:%=build/signoff/study.model.%/done)
STUDY_RUNS := $(STUDY_MODEL_DONE) build/signoff/study.resistor_unit/done build/signoff/study.osc_mismatch/done
UNIT_COMMAND := signoff sim sweeps/study.toml resistor_unit --corner tt,res_high_nominal,res_low_nominal \
	--samples 0 -j 1 --at temp=-40,27,125
STUDY_MODEL_COMMAND = signoff sim $(if $(filter $*,$(CROSSINGS)),sweeps/crossings.toml,sweeps/study.toml) model \
	--corner $* --samples 0 -j 1
MISMATCH_COMMAND := signoff sim $(CONFIG) osc --corner tt --samples 16 -j 2
MODEL_BENCH := model/bench.py model/blocks.py model/compare.py model/ekv.py model/fits.py model/simulate.py

study_inputs: $(STUDY_RUNS)
	$(PYTHON) study/collect.py build/signoff study/inputs

STUDY_DECKS := spice/jb_network.spice spice/jb_biquad.spice $(NETLISTS) $(EXTRACTED)

build/signoff/study.model.%/done: $(STUDY_DECKS) build/model/jb_biquad.osdi $(MODEL_BENCH) sweeps/study.toml \
	sweeps/crossings.toml
	@rm -f $@
	$(STUDY_MODEL_COMMAND) --out $(@D) > $(@D).log 2>&1 || { tail -5 $(@D).log; exit 1; }
	@echo "$(STUDY_MODEL_COMMAND)" > $(@D)/command.txt
	@touch $@

build/signoff/study.resistor_unit/done: benches/resistor_unit.sp sweeps/study.toml
	@rm -f $@
	$(UNIT_COMMAND) --out $(@D) > $(@D).log 2>&1 || { tail -5 $(@D).log; exit 1; }
	@echo "$(UNIT_COMMAND)" > $(@D)/command.txt
	@touch $@

build/signoff/study.osc_mismatch/done: $(STUDY_DECKS) benches/osc.sp benches/oscillation.py | $(STUDY_MODEL_DONE) \
	build/signoff/study.resistor_unit/done
	@rm -f $@
	$(MISMATCH_COMMAND) --out $(@D) > $(@D).log 2>&1 || { tail -5 $(@D).log; exit 1; }
	@echo "$(MISMATCH_COMMAND)" > $(@D)/command.txt
	@touch $@

# FAULT CAMPAIGN ON THE MODEL, OUTSIDE CI
# study/campaign.py runs every fault of study/fault_list.py in its own copy of the model under
# build/faults, two ngspice runs at a time, and study/fault_report.py writes study/faults.md and
# study/faults.png. fault_transistors reruns three of the faults on the transistors at tt.
FAULT_TRANSISTOR_COMMAND := signoff sim sweeps/faults.toml transistor_faults --corner tt --samples 0 -j 1

FAULT_TRANSISTORS := build/signoff/faults.transistors

faults: build/model/jb_biquad.osdi
	$(PYTHON) study/campaign.py build/faults
	$(PYTHON) study/fault_report.py build/faults/results.csv \
		$(if $(wildcard $(FAULT_TRANSISTORS)/command.txt),--transistors $(FAULT_TRANSISTORS))

fault_transistors: $(STUDY_DECKS)
	@mkdir -p build/signoff
	$(FAULT_TRANSISTOR_COMMAND) --out $(FAULT_TRANSISTORS) > $(FAULT_TRANSISTORS).log 2>&1 \
		|| { tail -5 $(FAULT_TRANSISTORS).log; exit 1; }
	@echo "$(FAULT_TRANSISTOR_COMMAND)" > $(FAULT_TRANSISTORS)/command.txt

CURVE_RUNS := ac.tt ac.ss_cold ac.ff_hot osc.tt qscreen.tt

curves: netlists layout extracted model
	@mkdir -p build/signoff
	@for run in $(CURVE_RUNS); do \
		signoff sim $(CONFIG) $${run%%.*} --corner $${run#*.} --samples 0 --out build/signoff/curves.$$run \
			> build/signoff/curves.$$run.log 2>&1 || { tail -5 build/signoff/curves.$$run.log; exit 1; }; \
	done
	$(PYTHON) doc/plot.py build/signoff

# CI
test: netlists layout extracted model logic
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ota.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
