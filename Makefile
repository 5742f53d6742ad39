SHELL := /bin/bash
CELLS := vref_core vref_trim vref_ota vref_prereg vref_filter vref_startup vref_lshift
BENCHES := dc dropout trim psrr ripple loop wake ramp iq pd
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlists nodesets typical check test signoff clean

all: netlists

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	@touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

# every bench runs, and the misses are listed at the end
typical: setup netlists
	@missed=""; for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim signoff/vref.toml $$bench --corner tt --samples 0 --out build/signoff/typical_$$bench \
	    || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "benches with a missed row or a failed run:$$missed"; exit 1; fi

# regenerate benches/nodeset*.spice after a change to the circuit
nodesets: setup netlists
	@set -e; pids=""; for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/nodesets.toml walk --corner $$corner --samples 0 --out build/signoff/walk_$$corner & \
	  pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid; done
	python3 -m rigor_vref.nodesets fit

test: setup
	python3 -m pytest -q tests

signoff: setup netlists
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; done

check: test signoff

clean:
	rm -rf build spec
