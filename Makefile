# glostack: build, main simulation and checks

VENV    := .venv
BIN     := $(VENV)/bin
RUN     := PATH=$(CURDIR)/$(BIN):$$PATH
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/trim_sar_cosim.vvp

.PHONY: all venv rtl sim check test signoff trim-open clean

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

# trim and power sweep at typical
sim: venv rtl
	$(RUN) signoff sim signoff/glostack.toml trim --corner tt
	$(RUN) signoff sim signoff/glostack.toml sweep --corner tt

test: venv
	$(RUN) python3 -m pytest -q tests

signoff: venv rtl
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(RUN) signoff run $$config || exit 1; \
	done

check: test signoff

# a trim with itrim left open must end with err high
trim-open: venv rtl
	$(RUN) signoff sim signoff/glostack.toml trim_open --corner tt

clean:
	rm -rf build
