XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG := signoff/rapgmc.toml
SIM := signoff sim $(CONFIG)

.PHONY: all netlist typical test measure-test review layout extract crossings noise tables model-records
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

# RECORDED RUNS
# block benches at the four corners and the crossings ff 85 C 1.62 V and ss -40 C 1.98 V, then the
# single-cell offset and the input common mode 5 mV off vcm at ff_cold
REVIEW_BENCHES := scr_cal tuning_range dda_updown bias_op loop_ac gm_thd
CORNERS := tt ss_cold ss_hot ff_cold
CROSSINGS := "--corner ff_cold --at temp=85 --at vdd=1.62" "--corner ss_cold --at vdd=1.98"
RECORD := grep -v '^Not a sign-off'

review: netlist extract
	@mkdir -p doc/runs
	for bench in $(REVIEW_BENCHES); do \
	  { echo "# written by make review from the netlists of signoff/rapgmc.toml, rapgmc_bq1r extracted"; \
	    for corner in $(CORNERS); do $(SIM) $$bench --corner $$corner --out build/signoff/review; done; \
	    for crossing in $(CROSSINGS); do $(SIM) $$bench $$crossing --out build/signoff/review; done; \
	  } | $(RECORD) > doc/runs/$$bench.txt; \
	done
	{ echo "# written by make review from the netlists of signoff/rapgmc.toml, rapgmc_bq1r extracted"; \
	  $(SIM) gm_offset dda_offset --corner tt --out build/signoff/review; \
	  } | $(RECORD) > doc/runs/offset.txt
	{ echo "# written by make review from the netlists of signoff/rapgmc.toml, rapgmc_bq1r extracted"; \
	  $(SIM) thd multitone_low --corner ff_cold --at incm=0.005 --out build/signoff/review; \
	  $(SIM) thd multitone_low --corner ff_cold --at incm=-0.005 --out build/signoff/review; \
	  } | $(RECORD) > doc/runs/input_common_mode.txt

# CROSSINGS
# each block's shortest bench once at the crossings of benches/crossings.toml; make -j4 crossings runs them side by side
CROSSING_CORNERS := ss_cold_high_supply ff_hot_low_supply ss_low_passives ff_high_passives
CROSSING_BENCHES := scr_cal tuning_range dda_updown bias_op loop_ac core_ac cmfb multitone_low multitone_high

crossings: $(CROSSING_CORNERS:%=doc/runs/crossing_%.txt)

doc/runs/crossing_%.txt: netlist extract
	@mkdir -p $(@D)
	{ echo "# written by make crossings from the netlists of signoff/rapgmc.toml, rapgmc_bq1r extracted"; \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $* --out build/signoff/crossings_$*; \
	} | $(RECORD) > $@

# NOISE
# ngspice refuses .noise under KLU, which signoff/rapgmc.toml sets for every run, so the noise deck
# runs in plain ngspice at tt on the same netlists. Its header lists the extracted rapgmc_bq1r first,
# because ngspice keeps the first definition of a subcircuit. The start-up file sets hsa behaviour,
# as the kit's own spinit and signoff's runs do, because the models read W and nf differently without it.
NOISE_RUN := build/noise
NOISE_VDD := 1.8
NOISE_TEMP := 27
NOISE_FIGURES := fc_low_mhz noise_low_uvrms snr_low_db input_density_low_nv_rthz output_density_low_nv_rthz \
  fc_high_mhz noise_high_uvrms snr_high_db input_density_high_nv_rthz output_density_high_nv_rthz

noise: netlist extract
	@mkdir -p $(NOISE_RUN) doc/runs
	printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' 'set num_threads=1' > $(NOISE_RUN)/.spiceinit
	{ echo '.lib "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" tt'; \
	  echo '.include "$(CURDIR)/build/extracted/rapgmc_bq1r.merged.spice"'; \
	  for leaf in $(NETLISTS); do echo ".include \"$(CURDIR)/$$leaf\""; done; \
	  echo '.temp $(NOISE_TEMP)'; echo '.param vdd=$(NOISE_VDD)'; } > $(NOISE_RUN)/header.spice
	cd $(NOISE_RUN) && SPICE_USERINIT_DIR=$(CURDIR)/$(NOISE_RUN) ngspice -b -o noise.log $(CURDIR)/benches/noise.sp >/dev/null 2>&1 \
	  || { echo "ngspice failed on benches/noise.sp, see $(NOISE_RUN)/noise.log" >&2; exit 1; }
	@! grep -Eiq '^\s*(error|fatal)|simulation\(s\) aborted|failed' $(NOISE_RUN)/noise.log \
	  || { echo "benches/noise.sp: an error in $(NOISE_RUN)/noise.log" >&2; exit 1; }
	@grep -q 'redefinition of .subckt rapgmc_bq1r, ignored' $(NOISE_RUN)/noise.log \
	  || { echo "benches/noise.sp: the extracted rapgmc_bq1r did not stand first" >&2; exit 1; }
	{ echo "# written by make noise from build/extracted/rapgmc_bq1r.merged.spice and build/xschem/*.spice, plain ngspice (.noise, Sparse solver) at tt, $(NOISE_VDD) V, $(NOISE_TEMP) C"; \
	  grep -E '^[a-z_0-9]+ = [-+0-9.e]+$$' $(NOISE_RUN)/noise.log; } > $(NOISE_RUN)/noise.txt
	@for figure in $(NOISE_FIGURES); do \
	  grep -q "^$$figure = " $(NOISE_RUN)/noise.txt || { echo "benches/noise.sp printed no $$figure" >&2; exit 1; }; \
	done
	cp $(NOISE_RUN)/noise.txt doc/runs/noise.txt

# TABLES
# the results tables of README.md and doc/datasheet.md, from the sign-off runs and the noise record
RUNS ?= build/signoff

tables:
	python3 doc/tables.py --runs $(RUNS)

# LAYOUT
# Magic's generators draw the first biquad with the replica into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := rapgmc_bq1r rapgmc_gm rapgmc_c1 rapgmc_c2 rapgmc_triode

layout:
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rapgmc_bq1r.tcl </dev/null >build/layout/magic.log 2>&1
	@for cell in $(LAYOUT_CELLS); do \
	  test -s build/layout/$$cell.mag || { echo "magic wrote no $$cell.mag" >&2; exit 1; }; \
	done

# Magic's extraction of the drawn biquad (capacitance only), then its transistor fingers merged into
# one device each, which is the netlist that the whole-IP benches simulate
extract: layout
	@mkdir -p build/extracted
	signoff extract signoff/rapgmc_bq1r.toml rapgmc_bq1r --to build/extracted
	python3 layout/merge_fingers.py build/extracted/rapgmc_bq1r.spice build/extracted/rapgmc_bq1r.merged.spice

# CI
measure-test:
	python3 -m pytest -q tests

test: measure-test netlist extract
	signoff run signoff/rapgmc_bq1r.toml
	signoff run $(CONFIG)

# MODEL RECORDS
# long records of the model from the parameters that the sign-off run's model bench wrote at tt; the
# record is written whether the measurement passes or fails
RECORDS_FROM := build/signoff/rapgmc/spec/model/tt
RECORDS := build/model_records

model-records:
	@test -s $(RECORDS_FROM)/parameters.txt || { echo "no $(RECORDS_FROM)/parameters.txt: run signoff first" >&2; exit 1; }
	@mkdir -p $(RECORDS) doc/runs
	cp $(RECORDS_FROM)/parameters.txt $(RECORDS)/
	cd $(RECORDS) && verilator --binary --timing -Wno-fatal --top-module rapgmc_records_tb -Mdir obj -o records \
	  $(CURDIR)/model/rapgmc_records_tb.sv $(CURDIR)/model/rapgmc.sv >verilator.log 2>&1 && ./obj/records >records.log
	python3 model/records.py $(RECORDS) --eye-plot doc/plots/eye.png >$(RECORDS)/report.txt 2>&1; status=$$?; \
	  { echo "# written by make model-records from the model with the parameters of $(RECORDS_FROM)"; \
	    cat $(RECORDS)/report.txt; } >doc/runs/model_records.txt; exit $$status
