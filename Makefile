SHELL := /bin/bash
CELLS := vref_core vref_trim vref_ota vref_prereg vref_filter vref_startup vref_lshift
BENCHES := dc dropout trim psrr ripple loop wake ramp iq pd step fall brownout nodvdd noise model logic flow
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlists nodesets layout model flow typical crossings yield-record psrr-record datasheet check test signoff clean

all: netlists layout model

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test,plot]'
	@touch $@

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }

# drawn cells, from their Magic scripts; no GDS is committed
LAYOUTS := vref_core vref_trim
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@ || { echo "$@: magic wrote no layout, see $(@D)/$*.log" >&2; exit 1; }

doc/img/%.png: build/layout/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# the macro's Verilog-A model
model: build/model/vref.osdi

build/model/vref.osdi: model/vref.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the controller through the stock OpenROAD flow, with its own timing at both corners
FLOW_GDS := build/flow/results/sky130hd/vref_ctrl/base/6_final.gds

flow: setup
	python3 flow/run.py

$(FLOW_GDS): rtl/vref_ctrl.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/pad.tcl
	python3 flow/run.py

doc/img/vref_ctrl.png: $(FLOW_GDS) layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# every bench runs, and the misses are listed at the end
typical: setup netlists layout model
	@missed=""; for bench in $(BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim signoff/vref.toml $$bench --corner tt --samples 0 --out build/signoff/typical_$$bench \
	    || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "benches with a missed row or a failed run:$$missed"; exit 1; fi

# regenerate benches/nodeset*.spice after a change to the circuit
nodesets: setup netlists layout
	@pids=""; for corner in tt ss_cold ff_hot; do \
	  { signoff sim benches/nodesets.toml walk --corner $$corner --samples 0 --out build/signoff/walk_$$corner && \
	    signoff sim benches/nodesets.toml walk_pd --corner $$corner --samples 0 --out build/signoff/walkpd_$$corner; } & \
	  pids="$$pids $$!"; \
	done; failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	if [ $$failed = 1 ]; then echo "a nodeset walk failed" >&2; exit 1; fi
	python3 -m rigor_vref.nodesets fit

# each block's shortest bench once at every crossing, two runs at a time, outside CI
crossings: setup netlists layout
	@set -o pipefail; begin=$$EPOCHREALTIME; \
	python3 -m rigor_vref.crossings runs | xargs -P 2 -L 1 bash -c ' \
	  out=build/signoff/crossings_$$1_$$2; rm -rf $$out $$out.log; start=$$EPOCHREALTIME; \
	  signoff sim benches/crossings.toml $$1 --corner $$2 --samples 0 -j 1 --out $$out >$$out.log 2>&1; code=$$?; \
	  seconds=$$(awk -v a=$$start -v b=$$EPOCHREALTIME "BEGIN {printf \"%.1f\", b - a}"); \
	  mkdir -p $$out && mv $$out.log $$out/sim.log && echo "$$seconds s, exit $$code" >$$out/time.txt; \
	  echo "$$1 $$2: $$seconds s, exit $$code"' run || exit 1; \
	python3 -m rigor_vref.crossings --seconds $$(awk -v a=$$begin -v b=$$EPOCHREALTIME 'BEGIN {print b - a}')

# records too long for CI, on the model with the parameters of a model bench run at tt;
# each writes its page in doc/records/, a miss too, and fails on a miss
RECORD_RUN := build/records/model
RECORD_LABEL = the model bench run at tt of commit $$(git rev-parse --short HEAD) on $$(date +%F)

$(RECORD_RUN)/spec/model/tt/model_params.json: setup netlists layout model
	signoff sim signoff/vref.toml model --corner tt --samples 0 --out $(RECORD_RUN)

yield-record: $(RECORD_RUN)/spec/model/tt/model_params.json
	@mkdir -p doc/records
	python3 -m rigor_vref.modelrecords yield $(RECORD_RUN)/spec/model/tt doc/records/trim_yield.rst \
	  "$(RECORD_LABEL)" 20000

psrr-record: $(RECORD_RUN)/spec/model/tt/model_params.json
	@mkdir -p doc/records
	python3 -m rigor_vref.modelrecords psrr $(RECORD_RUN)/spec/model/tt doc/records/psrr.rst "$(RECORD_LABEL)"

# the datasheet's curves and row table from a whole run's spec folder
DATASHEET_SPEC ?= build/signoff/vref/spec
DATASHEET_LABEL ?= the whole run in $(DATASHEET_SPEC)

datasheet: setup
	python3 doc/plots.py $(DATASHEET_SPEC) "$(DATASHEET_LABEL)"
	python3 -m rigor_vref.datasheet $(DATASHEET_SPEC) "$(DATASHEET_LABEL)" doc/datasheet_rows.rst

test: setup
	python3 -m pytest -q tests

signoff: setup netlists layout model
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; done

check: test signoff

clean:
	rm -rf build spec
