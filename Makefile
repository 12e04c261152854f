# Front-end benches, tests and sign-off

VENV ?= .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

BENCHES := sparams noise tempco supply function estimate offset linearity stability ztc
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES := rf_pair bias_ota injector_caps envelope_detector
JUNCTION_LEAVES := rf_pair injector_caps
PYTHON_EXE ?= python3

# mode decoder through the stock OpenROAD flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/test_control/base
FLOW_INPUTS := rtl/test_control.sv flow/config.mk flow/test_control.sdc flow/run.sh
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
LIBERTY_slow := $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
LIBERTY_fast := $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# crossings, run outside CI
CROSSINGS := sf_cold sf_hot fs_cold fs_hot ff_hot slow_hot_high slow_cold_low fast_cold_low tt_low tt_high \
  tt_1v62_cold tt_1v62_hot tt_1v98_cold tt_1v98_hot ss_1v98_cold ss_1v98_hot ff_1v62_cold ff_1v98_hot
CROSSING_BENCHES := sparams noise stability function estimate

# estimate at the seeds of frontend/seeds.py, run outside CI
SEED_CORNERS := tt slow_hot slow_cold fast_cold
SEEDS_JOBS ?= 3

.PHONY: all venv test pytest signoff plots touchstone layout junctions picture logic flow decoder-netlist crossings cap-term substitutions records seeds seeds-draw $(BENCHES:%=bench-%) $(CROSSINGS:%=crossing-%) clean

all: $(BENCHES:%=bench-%)
	@for bench in $(BENCHES); do \
	  echo; echo "## $$bench at $(CORNER)"; \
	  cat build/signoff/lna.sim.$$bench/spec/table.md; \
	done

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

$(BENCHES:%=bench-%): bench-%: venv junctions
	signoff sim signoff/lna.toml $* --corner $(CORNER)

pytest: venv
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m pytest -q tests

# mode decoder testbench and reset test on the RTL and the gate netlist, in build/logic
logic: venv
	$(PYTHON) -m frontend.logic

# drawn core leaves, written to build/layout
# Magic exits 0 even when the script stops on an error, so each leaf's GDS is
# removed first and must be there again afterwards. The junction netlists go
# too, so that no check simulates one made from an older layout.
layout:
	mkdir -p build/layout
	rm -f $(LEAVES:%=build/layout/%.gds) $(JUNCTION_LEAVES:%=build/junctions/%.spice)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout.log 2>&1 || (cat build/layout.log; exit 1)
	@for leaf in $(LEAVES); do \
	  test -s build/layout/$$leaf.gds || { cat build/layout.log; echo "error: layout/core.tcl wrote no $$leaf"; exit 1; }; \
	done

# Leaf netlists with each junction set to the drawn diffusion, which the
# configurations name as the cells' own extraction. Once a cell names its own
# netlist, signoff extract writes a copy of that, so Magic's netlist is taken
# through a copy of the leaf's configuration without the key.
junctions: venv layout
	@mkdir -p build/junctions
	@for leaf in $(JUNCTION_LEAVES); do \
	  rm -f build/junctions/$$leaf.spice; \
	  sed '/^extracted *=/d' signoff/$$leaf.toml > build/junctions/$$leaf.magic.toml \
	  && signoff extract build/junctions/$$leaf.magic.toml $$leaf \
	  && cp build/extracted/$$leaf.spice build/junctions/$$leaf.magic.spice \
	  && $(PYTHON_EXE) -m frontend.junctions build/layout/$$leaf.gds build/junctions/$$leaf.magic.spice build/junctions/$$leaf.spice \
	  || exit 1; \
	done

# picture of the drawn leaves for the design notes
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout doc/core_layout.png

# Routed decoder, its slack at each corner and its SPICE netlist. The flow
# bench of signoff/lna.toml runs this target too, so that a patched RTL or SDC
# in a copy of the project is routed again.
flow: $(FLOW_WORK)/timing_slow.rpt $(FLOW_WORK)/timing_fast.rpt $(FLOW_WORK)/test_control.spice

$(FLOW_WORK)/flow.done: $(FLOW_INPUTS)
	flow/run.sh

$(FLOW_WORK)/timing_%.rpt: $(FLOW_WORK)/flow.done flow/slack.tcl
	RESULTS=$(FLOW_RESULTS) LIBERTY=$(LIBERTY_$*) SDC=flow/test_control.sdc REPORT=$@.part \
	  openroad -no_init -no_splash -exit flow/slack.tcl >$(FLOW_WORK)/timing_$*.log 2>&1 \
	  || { cat $(FLOW_WORK)/timing_$*.log >&2; rm -f $@.part; exit 1; }
	mv $@.part $@

$(FLOW_WORK)/test_control.spice: $(FLOW_WORK)/flow.done frontend/decoder_netlist.py
	python3 -m frontend.decoder_netlist $(FLOW_RESULTS)/6_final.v $@

# committed copy of the decoder's netlist, which signoff compares with the built one
decoder-netlist: $(FLOW_WORK)/test_control.spice
	cp $< circuits/test_control.spice

signoff: venv junctions flow
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

# A missed row must not stop the other crossings, so each run's exit is
# ignored here and the table marks any row that has no figure.
crossings: $(CROSSINGS:%=crossing-%)
	$(PYTHON) -m frontend.crossings doc/crossings.rst --command 'make crossings CROSSING_BENCHES="$(CROSSING_BENCHES)"' \
	  $(foreach corner,$(CROSSINGS),$(corner)=build/crossings/$(corner))

$(CROSSINGS:%=crossing-%): crossing-%: venv junctions
	@mkdir -p build
	-signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $* -j 2 --out build/crossings/$* > build/crossings-$*.log 2>&1

# A corner whose row misses must keep its run, so each run's exit is ignored
# here and the table fails on any seed that has no figures. The commit and tree
# are recorded before the runs.
seeds: venv junctions
	@mkdir -p build/seeds
	$(PYTHON) -m frontend.seeds_table source build/seeds/source.json
	@for corner in $(SEED_CORNERS); do \
	  echo "== seeds at $$corner"; \
	  signoff sim seeds/seeds.toml seeds --corner $$corner -j $(SEEDS_JOBS) --out build/seeds/$$corner > build/seeds/$$corner.log 2>&1; \
	  tail -n 3 build/seeds/$$corner.log; \
	done
	$(PYTHON) -m frontend.seeds_table write doc/seeds.rst --source build/seeds/source.json --command 'make seeds' \
	  $(foreach corner,$(SEED_CORNERS),$(corner)=build/seeds/$(corner))

# the seeded command at seeds 1 and 2 against the estimate bench's own samples 1 and 2, at tt
seeds-draw: venv junctions
	@mkdir -p build/seeds
	signoff sim seeds/seeds.toml estimate seeds_draw --corner tt --samples 2 -j $(SEEDS_JOBS) --out build/seeds/draw > build/seeds/draw.log 2>&1 \
	  || { cat build/seeds/draw.log; exit 1; }
	$(PYTHON) -m frontend.seeds_table draw build/seeds/draw

# The estimate's cap-corner term: the estimate bench at tt with the resistors
# low and the capacitors high, against the tt_low crossing of make crossings.
# A missed row must not hide the figures, so the run's exit is ignored and the
# table, which must be there, is printed.
cap-term: venv junctions
	@mkdir -p build
	-signoff sim crossings/crossings.toml estimate --corner tt_low_cap_high -j 2 --out build/crossings/tt_low_cap_high > build/crossings-tt_low_cap_high.log 2>&1
	cat build/crossings/tt_low_cap_high/spec/table.md

# The estimate at tt and slow_hot with one part of the test mode made ideal at a
# time, each in its own copy of the project under build/substitutions, since
# only a copy may change the drawn leaves' netlists. Every variant runs even
# when one fails, and the table then lists the missing runs and the target fails.
SUBSTITUTION_JOBS ?= 1
substitutions: venv junctions
	-$(PYTHON) -m frontend.substitutions run --jobs $(SUBSTITUTION_JOBS)
	$(PYTHON) -m frontend.substitutions table doc/substitutions.rst

# model records outside CI: the model bench at the corners, over temperature and
# over supply at tt, and the linearity bench at tt, written to doc/model_records.rst
records: venv junctions
	$(PYTHON) -m frontend.model_records

# datasheet plots, from the tempco and function records of the last whole run
plots: venv
	$(PYTHON) -m frontend.plots build/signoff/lna/spec doc

# typical S-parameters for an integrator, written to build/ and not committed
touchstone: venv junctions
	signoff sim signoff/lna.toml sparams --corner tt --out build/touchstone
	$(PYTHON) -m frontend.touchstone build/touchstone/spec/sparams/tt build/touchstone/front_end_tt.s2p

clean:
	rm -rf build
