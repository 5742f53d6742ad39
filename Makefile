SHELL := /bin/bash
CELLS := vref_core vref_trim vref_ota vref_prereg vref_filter vref_startup vref_lshift
BENCHES := dc dropout trim psrr ripple loop wake ramp iq pd
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlists typical check test signoff clean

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

typical: setup netlists
	@set -e; for bench in $(BENCHES); do signoff sim benches/all.toml $$bench --corner tt --samples 0 --out build/signoff/typical_$$bench; done

test: setup
	python3 -m pytest -q tests

signoff: setup netlists
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; done

check: test signoff

clean:
	rm -rf build spec
