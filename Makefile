# halo-sampler build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
RTL_OUT := build/rtl

.PHONY: all rtl test sample signoff check clean

SHELL := /bin/bash

all: rtl

# logic as standard cells
rtl: $(RTL_OUT)/halo_ctrl.spice

$(RTL_OUT)/halo_ctrl.json: rtl/halo_ctrl.sv rtl/synth.tcl
	mkdir -p $(RTL_OUT)
	TMPDIR=/tmp yosys -q -l $(RTL_OUT)/synth.log -c rtl/synth.tcl

$(RTL_OUT)/halo_ctrl.spice: $(RTL_OUT)/halo_ctrl.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $@

# checks
test:
	$(PYTHON) -m pytest -q tests

sample: rtl
	$(SIGNOFF) sim signoff/halo.toml sample --corner tt

signoff: rtl
	$(SIGNOFF) run signoff/halo.toml

# Sign-off, the open items and the tests, as CI runs them. The tests run even
# after a failed sign-off, and either failure fails the target.
check: rtl
	@set -o pipefail; status=0; \
	$(SIGNOFF) run signoff/halo.toml 2>&1 | tee build/signoff.log || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; echo; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

clean:
	rm -rf build
