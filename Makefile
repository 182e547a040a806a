XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/rapgmc.toml
SIM := signoff sim $(CONFIG)

.PHONY: all netlist typical test measure-test
all: netlist typical

netlist: $(NETLISTS)

# undo_type memory: parallel xschem runs otherwise collide on the undo cache
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*" >&2; exit 1; }

# MAIN BENCHES AT TYPICAL
typical: netlist
	$(SIM) multitone_low multitone_high thd startup --corner tt --out build/signoff/typical

# CI
measure-test:
	python3 -m pytest -q tests

test: measure-test netlist
	signoff run $(CONFIG)
