# Front-end benches, tests and sign-off

VENV ?= .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

BENCHES := sparams noise tempco supply function estimate linearity stability ztc
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: all venv test pytest signoff plots $(BENCHES:%=bench-%) clean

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

# datasheet plots, from the tempco and function records of the last whole run
plots: venv
	$(PYTHON) -m frontend.plots build/signoff/lna/spec doc

clean:
	rm -rf build
