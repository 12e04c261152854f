# Front-end benches, tests and sign-off

VENV ?= .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

BENCHES := sparams noise tempco supply function estimate linearity stability ztc
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

# crossings, run outside CI
CROSSINGS := sf_cold sf_hot fs_cold fs_hot ff_hot slow_hot_high slow_cold_low fast_cold_low tt_low tt_high
CROSSING_BENCHES := sparams noise stability function estimate

.PHONY: all venv test pytest signoff plots crossings $(BENCHES:%=bench-%) $(CROSSINGS:%=crossing-%) clean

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

$(BENCHES:%=bench-%): bench-%: venv
	signoff sim signoff/lna.toml $* --corner $(CORNER)

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

# A missed row must not stop the other crossings, so each run's exit is
# ignored here and the table marks any row that has no figure.
crossings: $(CROSSINGS:%=crossing-%)
	$(PYTHON) -m frontend.crossings doc/crossings.rst $(foreach corner,$(CROSSINGS),$(corner)=build/crossings/$(corner))

$(CROSSINGS:%=crossing-%): crossing-%: venv
	@mkdir -p build
	-signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 8 -j 2 --out build/crossings/$* > build/crossings-$*.log 2>&1

# datasheet plots, from the tempco and function records of the last whole run
plots: venv
	$(PYTHON) -m frontend.plots build/signoff/lna/spec doc

clean:
	rm -rf build
