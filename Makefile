# glostack: build, main simulation and checks

VENV    := .venv
BIN     := $(VENV)/bin
RUN     := PATH=$(CURDIR)/$(BIN):$$PATH
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/trim_sar_cosim.vvp
MODEL   := build/model/glostack_pa.osdi

.PHONY: all venv rtl model sim check test signoff trim-open logic flow crossings drift layout layout-png extract model-sweep datasheet clean

all: rtl

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: $(COSIM)

$(COSIM): rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

model: $(MODEL)

$(MODEL): model/glostack_pa.va
	mkdir -p build/model
	openvaf -o $@ model/glostack_pa.va

# trim and power sweep at typical
sim: venv rtl model extract
	$(RUN) signoff sim signoff/glostack.toml trim --corner tt
	$(RUN) signoff sim signoff/glostack.toml sweep --corner tt

test: venv
	$(RUN) python3 -m pytest -q tests

# The drawn stack's run is short (DRC, LVS and five transients of about 15 s),
# and its DRC starved for 12 minutes at nice 19, so it runs at normal priority
# beside the whole amplifier's, which runs at nice 10 and takes the rest.
# signoff splits -j evenly among a run's faults, and the two model faults
# simulate five corners each, about 3 minutes apiece: five cores a fault run
# them side by side. The rows then run that many at a time on the cores left.
LONG_CONFIG  := signoff/glostack.toml
SIDE_CONFIGS := $(filter-out $(LONG_CONFIG),$(CONFIGS))
LONG_FAULTS  := $(shell grep -c '^\[\[fault\]\]' $(LONG_CONFIG))
LONG_JOBS    := $(shell n=$$(nproc); f=$$(( 5 * $(LONG_FAULTS) )); echo $$(( n > f ? n : f )))

signoff: venv rtl model extract
	@mkdir -p build/signoff
	@( for config in $(SIDE_CONFIGS); do \
		log=build/signoff/$$(basename $$config .toml).log; \
		start=$$(date +%s); \
		$(RUN) signoff run $$config > $$log 2>&1; status=$$?; \
		echo "== $$config took $$(( $$(date +%s) - start )) s" >> $$log; \
		[ $$status -eq 0 ] || exit 1; \
	done ) & side=$$!; \
	echo "== signoff run $(LONG_CONFIG) -j $(LONG_JOBS) at nice 10"; \
	start=$$(date +%s); \
	$(RUN) nice -n 10 signoff run $(LONG_CONFIG) -j $(LONG_JOBS); long=$$?; \
	echo "== $(LONG_CONFIG) took $$(( $$(date +%s) - start )) s"; \
	wait $$side; others=$$?; \
	for config in $(SIDE_CONFIGS); do \
		echo "== signoff run $$config, beside it"; \
		cat build/signoff/$$(basename $$config .toml).log 2>/dev/null; \
	done; \
	[ $$long -eq 0 ] && [ $$others -eq 0 ]

check: test signoff

# a trim with itrim left open must end with err high
trim-open: venv rtl extract
	$(RUN) signoff sim signoff/glostack.toml trim_open --corner tt

# trim controller: self-checking testbench and reset test in Icarus
logic: venv
	$(RUN) signoff sim signoff/glostack.toml logic --out build/signoff/logic

# trim controller through the stock OpenROAD flow, slow and fast corners
flow: venv
	$(RUN) signoff sim signoff/glostack.toml flow --out build/signoff/flow

# each block's shortest benches once at the crossings of the ranges, outside CI
CROSSINGS := ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
crossings: venv rtl extract
	$(RUN) python3 scripts/record.py doc/crossings.rst "Crossings" \
		"Each block's shortest benches at the crossings of the specification's ranges: slow and cold (ss_cold), fast and hot at low supply (ff_hot_low), and the passives against the transistors (ss_passives_low, ff_passives_high), as defined in crossings/glostack.toml. The trim bench exercises the bias, replica, comparator and controller, sparam the signal path, startup the bias start-up." \
		-- signoff sim crossings/glostack.toml trim sparam startup --corner $(CROSSINGS) --samples 0 -j 4 --out build/signoff/crossings

# drawn power stage, and its picture for the documents
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) layout/pa_stack.py

layout-png: layout
	$(PYTHON_EXE) layout/plot.py

# Magic's extraction gives every finger its own device; the whole amplifier's
# benches simulate it with the parallel fingers merged, which is 5 times faster
extract: layout
	signoff extract signoff/pa_stack.toml pa_stack -D extracted=
	python3 layout/merge_fingers.py build/extracted/pa_stack.spice build/extracted/pa_stack.merged.spice

# held current at the final-test code against temperature and each supply, outside CI
DRIFT_SIM := signoff sim signoff/glostack.toml trim --samples 0 -j 2
drift: venv rtl extract
	$(RUN) python3 scripts/record.py doc/drift.rst "Held-code drift" \
		"The four stacked devices' own quiescent current with the code that the same die stored at 25 C and nominal supplies (iq_ps_ma, the figure of the iq_trim row), against temperature at each process with both supplies at nominal, and against vdd and vps alone at typical. iq_test_ma is the current at final test." \
		-- sh -c "$(DRIFT_SIM) --corner tt,ss_hot,ff_hot --at temp=-40,25,85 --at vdd=1.8 --at vps=3.0 --out build/signoff/drift.temp && $(DRIFT_SIM) --corner tt --at vdd=1.62,1.8,1.98 --out build/signoff/drift.vdd && $(DRIFT_SIM) --corner tt --at vps=2.7,3.0,3.3 --out build/signoff/drift.vps"

# fine sweep of the fitted model at every corner, into doc/model_sweep.*, outside CI
MODEL_RUN := signoff sim signoff/glostack.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2 --out build/signoff/model
model-sweep: venv rtl model extract
	$(RUN) $(MODEL_RUN)
	$(RUN) python3 scripts/model_sweep.py build/signoff/model "$(MODEL_RUN)"

# datasheet tables and plots from a whole run's out folder, for example
# make datasheet OUT=build/signoff/glostack RUN_NAME="the run of .ci/run on a clean clone of commit abc1234, 2026-12-23"
# ABSENT lists benches that the run did not have (model,logic,flow)
datasheet: venv
	@test -n "$(OUT)" || { echo "datasheet: give OUT=the run's out folder" >&2; exit 1; }
	@test -n "$(RUN_NAME)" || { echo "datasheet: give RUN_NAME=\"which run\"" >&2; exit 1; }
	$(RUN) python3 scripts/datasheet.py "$(OUT)" --run "$(RUN_NAME)" $(if $(ABSENT),--absent $(ABSENT))

clean:
	rm -rf build
