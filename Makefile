# Monodel: build, test and sign-off of the DCO

PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
BUILD := build
RING ?= conv
TOP ?= dco_conv
DESIGN ?= designs/$(TOP).toml
# The sweep command calls python3, which must be the venv's
SIGNOFF_RUN := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/dco.toml -D variant=$(RING) -D top=$(TOP) -v

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: dco size mismatch precheck test venv render layout cosim build views symmetry checks klayout-lvs layout-faults probe-steps sweep-resolution unit-study pytest signoff methods pnoise-study cost characterise fit verify accuracy accuracy-report table2 idsat clean

# Main job: the design sized from its target over every characterised point (the committed models and
# mismatch table) with its rounds against ngspice, then the signed design built, every code predicted from
# its extracted layout, and every row's margin beside the last signoff run's
TARGET ?= specs/$(TOP).toml
# First trial of the search: the hand-sized 5 + 6 variant
SIZE_START ?= designs/$(TOP)_5_6.toml
SIZE_ARGS := $(TARGET) --start $(SIZE_START) --run $(BUILD)/size/rounds --trials-log $(BUILD)/size/trials.jsonl \
	--report $(BUILD)/size/rounds.md
dco: venv
	@mkdir -p $(BUILD)/size
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PY) -m monodel size $(SIZE_ARGS)
	$(MAKE) --no-print-directory build
	$(PY) -m monodel verify $(DESIGN) --build $(BUILD) --points --margins $(BUILD)/signoff/dco-$(RING)
	@echo "dco: $(TOP) built under $(BUILD)/"
	@grep -h "^layout: area_um2" $(BUILD)/layout.txt
	@echo "dco: rows not met or not built yet (signoff/pending):"
	@sed 's/^/    /' signoff/pending

# Sizing alone, with its rounds, into the target's design file (CPU-minutes; make dco runs it)
size: venv
	@mkdir -p $(BUILD)/size
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PY) -m monodel size $(SIZE_ARGS)

# Mismatch of unit branch stacks and input devices at tt into data/mismatch, then its Pelgrom hand check
# (about 4.5 CPU-minutes on 8 workers; not in make test)
mismatch: venv
	$(PY) -m monodel.mismatch --run $(BUILD)/mismatch --out data/mismatch/unit_tt.csv
	$(PY) -m monodel.mismatch --check --run $(BUILD)/mismatch --out data/mismatch/unit_tt.csv

# Environment
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@echo "venv: creating $(VENV)"
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet $$($(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
	touch $@

# Views under build/
render: venv
	$(PY) -m monodel render $(DESIGN) --build $(BUILD)

layout: venv
	@mkdir -p $(BUILD)
	$(PY) -m monodel layout $(DESIGN) --build $(BUILD) | tee $(BUILD)/layout.txt

# Control register for d_cosim, with the design's coarse and fine bit counts
COSIM := $(BUILD)/cosim
cosim: $(COSIM)/dco_ctrl.so

$(COSIM)/dco_ctrl.so: rtl/dco_ctrl.v $(DESIGN) | venv
	@rm -rf $(COSIM) && mkdir -p $(COSIM)
	@bits=$$($(PY) -c "from monodel import design; d = design.load('$(DESIGN)'); print(d.nc, d.nf)") || exit 1; \
	set -- $$bits; echo "cosim: dco_ctrl with NC=$$1 NF=$$2 into $(COSIM)"; \
	(cd $(COSIM) && ngspice -- vlnggen -GNC=$$1 -GNF=$$2 $(CURDIR)/rtl/dco_ctrl.v > vlnggen.txt 2>&1); \
	[ -f $@ ] || { tail -n 20 $(COSIM)/vlnggen.txt; echo "cosim: vlnggen did not build $@"; exit 1; }

build: render layout cosim

# Predicted frequency of every code at each corner, from the models and the extracted layout just built
verify: venv
	$(PY) -m monodel verify $(DESIGN) --build $(BUILD)

# Copy freshly built views over the committed ones; verify runs after the layout, also under make -j
views: build
	$(MAKE) --no-print-directory verify
	cp $(BUILD)/cells/$(TOP).spice cells/$(TOP).spice
	cp $(BUILD)/benches/sweep.sp $(BUILD)/benches/run500.sp $(BUILD)/benches/enable.sp $(BUILD)/benches/supply.sp $(BUILD)/benches/overlap.sp benches/
	cp $(BUILD)/lef/$(TOP).lef views/lef/$(TOP).lef
	mkdir -p views/predicted && cp $(BUILD)/predicted/$(TOP).*.csv views/predicted/

# Weight centroids on each cell's centre line, row-end dummies sharing diffusion
symmetry: layout
	$(PY) -m monodel.layout.symmetry $(BUILD)/gds/$(TOP).gds

# Own layout checks: one closed tap ring, LU.b and the space beside wide metal
CHECKS := guard_ring latchup wide_metal
checks: layout
	@for check in $(CHECKS); do \
	    $(PY) -m monodel.layout.$$check $(BUILD)/gds/$(TOP).gds || exit 1; \
	done

# The kit's KLayout LVS deck against the rendered schematic
klayout-lvs: build
	$(PY) -m monodel.layout.klayout_lvs $(BUILD)/gds/$(TOP).gds --schematic $(BUILD)/cells/$(TOP).spice \
	    --top $(TOP) --out $(BUILD)/lvs

# Layout faults, each patched into a copy of the project, and the check that must fail on it (exit 1)
LAYOUT_FAULTS := ring_gap:guard_ring no_bottom_taps:latchup rail_near:wide_metal out_to_gate:klayout_lvs
FAULT_ARGS := --schematic build/cells/$(TOP).spice --top $(TOP) --out build/lvs
layout-faults: venv
	@for fault in $(LAYOUT_FAULTS); do \
	    set -- $$(echo $$fault | tr ':' ' '); \
	    copy=$(BUILD)/faults/$$1; patch=tests/faults/layout/$$1.patch; \
	    [ -f $$patch ] || patch=tests/faults/$$1.patch; \
	    echo "layout-faults: $$1 ($$patch) into $$copy"; \
	    rm -rf $$copy && mkdir -p $$copy; \
	    tar --exclude=./build --exclude=./.venv --exclude=./.git -cf - . | tar -C $$copy -xf - || exit 1; \
	    patch -s -p1 -d $$copy -i $(CURDIR)/$$patch || { echo "layout-faults: $$1 does not apply"; exit 1; }; \
	    (cd $$copy && $(abspath $(PY)) -m monodel render $(DESIGN) --build build > build.txt && \
	     $(abspath $(PY)) -m monodel layout $(DESIGN) --build build >> build.txt) \
	        || { echo "layout-faults: $$1 does not build (see $$copy/build.txt)"; exit 1; }; \
	    args=""; [ $$2 = klayout_lvs ] && args="$(FAULT_ARGS)"; \
	    (cd $$copy && $(abspath $(PY)) -m monodel.layout.$$2 build/gds/$(TOP).gds $$args) > $$copy/check.txt 2>&1; \
	    status=$$?; tail -n 3 $$copy/check.txt | sed 's/^/    /'; \
	    if [ $$status -eq 1 ]; then echo "layout-faults: $$1 caught by $$2"; \
	    else echo "layout-faults: $$1 NOT caught by $$2 (exit $$status, see $$copy/check.txt)"; exit 1; fi; \
	done

# Schematic with estimated wiring at both ends of the code range, tt 27 C 1.2 V (seconds)
precheck: venv
	$(PY) -m monodel.bench.precheck $(DESIGN) --point tt,27,1.2 --codes 0,0 15,63 --run $(BUILD)/precheck

# Fine steps near 500 MHz from the probe bench on the extracted netlist (minutes; not in make test)
probe-steps: venv
	$(PY) -m monodel.bench.probe $(DESIGN) --log $(BUILD)/probe/steps.txt

# Sweep resolution: slices again at a 2 ps step and at four periods a code (minutes; not in make test)
sweep-resolution: build
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PY) -m monodel.bench.resolution --report reports/sweep_resolution.md

# Drive per um of a branch stack against its width, on the schematic at each corner (seconds)
UNIT_CORNERS := tt:27:1.2 ss:125:1.14 ff:-40:1.26
unit-study:
	@mkdir -p $(BUILD)/unit
	@for point in $(UNIT_CORNERS); do \
	    set -- $$(echo $$point | tr ':' ' '); \
	    deck=$(BUILD)/unit/$$1.sp; \
	    { echo "* unit study at $$1, $$2 C, $$3 V"; \
	      echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/cornerMOSlv.lib mos_$$1"; \
	      echo ".temp $$2"; echo ".param vdd = $$3"; \
	      sed -e '1d' -e '/^.param vdd = {vdd}/d' benches/unit.sp; } > $$deck; \
	    { cat $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit; echo "set num_threads=1"; } > $(BUILD)/unit/.spiceinit; \
	    echo "unit-study: $$1"; \
	    (cd $(BUILD)/unit && ngspice -b $$1.sp > $$1.log 2>&1) || { echo "unit-study: ngspice failed at $$1"; exit 1; }; \
	    grep '^stack' $(BUILD)/unit/$$1.log | sed "s/^/$$1 /" || { echo "unit-study: no figures at $$1"; exit 1; }; \
	done

# Drain current per um at full gate drive, the hand check of the model's fitted current (seconds)
idsat:
	@mkdir -p $(BUILD)/idsat
	@{ echo "* idsat at tt, 27 C, 1.2 V"; \
	  echo ".lib $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"; \
	  echo ".temp 27"; sed -e '1d' benches/idsat.sp; } > $(BUILD)/idsat/tt.sp
	@{ cat $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit; echo "set num_threads=1"; } > $(BUILD)/idsat/.spiceinit
	@(cd $(BUILD)/idsat && ngspice -b tt.sp > tt.log 2>&1) || { echo "idsat: ngspice failed"; exit 1; }
	@grep '_ua_per_um = ' $(BUILD)/idsat/tt.log || { echo "idsat: no figures"; exit 1; }

# Second methods on the signoff run just made: the sweep's period against the probe bench, run500's idd
# against the lumped schematic, run500's code against the sweep's nearest, and at tt the period jitter
# that pnoise's white phase noise gives against the jitter bench's (about 2 CPU-minutes)
methods: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PY) -m monodel.bench.methods --run $(BUILD)/signoff/dco-$(RING) \
	    --design $(DESIGN) --out $(BUILD)/methods

# Phase noise of that run's pnoise bench against a long noisy transient by Welch's method and against the
# white FM of the jitter bench's period jitter, at tt (about 45 CPU-minutes on 4 workers; not in make test)
pnoise-study: venv
	$(PY) -m monodel.bench.pnoise --study $(BUILD)/pnoise-study \
	    --isf-run $(BUILD)/signoff/dco-$(RING)/spec/pnoise/tt \
	    --jitter-log $(BUILD)/signoff/dco-$(RING)/spec/jitter/tt/command.log

# CPU time of every bench: the sweep from the signoff run's logs, the others by signoff sim one at a time
# (minutes; not in make test, run it on an otherwise idle machine)
# COST_ARGS passes the run's names and wall times (--where, --ci-seconds, --two-cores-seconds, --two-cores-where)
COST_ARGS ?=
cost: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PY) -m monodel.bench.cost $(BUILD)/signoff/dco-$(RING) \
	    --benches stop,run500,enable,supply@tt,jitter,pnoise@tt,overlap --report reports/bench_cost.md $(COST_ARGS)

# Characterisation of unit branches and gates at every corner point into data/char (590 CPU-minutes on
# 8 workers in two runs, reports/delay_model.md; not in make test, and make dco reads the committed models)
characterise: venv
	$(PY) -m monodel characterise --run $(BUILD)/char

# Per-branch delay model into models/, with the wiring of the extracted netlist when signoff has made one
fit: venv
	$(PY) -m monodel fit --design $(DESIGN) --extracted $(BUILD)/extracted/$(TOP).spice

# Predicted frequency and step figures of every code against the sweep tables of the signoff run just made
accuracy: venv
	$(PY) -m monodel verify $(DESIGN) --build $(BUILD) --run $(BUILD)/signoff/dco-$(RING)

# Prediction accuracy report from that run, with the stages bench at eight codes a corner (minutes; not in
# make test).
# RUN_LABEL names the run in the report.
RUN_LABEL ?= the signoff run in $(BUILD)/signoff/dco-$(RING)
accuracy-report: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PY) -m monodel.accuracy $(DESIGN) --build $(BUILD) \
	    --run $(BUILD)/signoff/dco-$(RING) --run-label "$(RUN_LABEL)" --report reports/prediction_accuracy.md

# Table 2 of the reference at this node, model and ngspice side by side (CPU-minutes; not in make test)
table2: venv
	$(PY) -m monodel.reference --out $(BUILD)/table2 --report reports/reference_table2.md

# Tests
pytest: venv
	$(PY) -m pytest -v

signoff: build
	@mkdir -p $(BUILD)
	$(SIGNOFF_RUN) | tee $(BUILD)/signoff.txt
	@tail -n 1 $(BUILD)/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "signoff: $$(tail -n 1 $(BUILD)/signoff.txt)"; exit 1; }

test: venv
	$(MAKE) --no-print-directory build
	$(MAKE) --no-print-directory verify
	$(MAKE) --no-print-directory symmetry
	$(MAKE) --no-print-directory checks
	$(MAKE) --no-print-directory klayout-lvs
	$(MAKE) --no-print-directory layout-faults
	$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff
	$(MAKE) --no-print-directory methods
	$(MAKE) --no-print-directory accuracy

clean:
	rm -rf $(BUILD)
