XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/biquad.toml

LEAVES := jb_ota jb_bias jb_testsw jb_limiter jb_comparator jb_control
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
TYPICAL := ac stab noise power osc thd startup comparator
CROSSINGS := slow_hot fast_hot_low_supply fast_cold slow_passives_low fast_passives_high
CROSSING_BENCHES := ac stab startup

.PHONY: all netlists typical crossings test clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the netlist is checked for its subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# TYPICAL BENCHES AND RESULT TABLE
typical: netlists
	@for bench in $(TYPICAL); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out build/signoff/typical.$$bench || exit 1; \
	done
	@cat build/signoff/typical.*/spec/table.md

# CROSSINGS, OUTSIDE CI
# Every run goes on after a miss, so that the whole set is recorded, and the target fails at the end.
crossings: netlists
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/signoff/crossings.$$bench.$$corner || status=1; \
	done; done; exit $$status

# CI
test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
