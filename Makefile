# halo-sampler build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
RTL_OUT := build/rtl

.PHONY: all rtl test sample signoff clean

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

clean:
	rm -rf build
