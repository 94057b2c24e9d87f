# halo-sampler build and checks

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
RTL_OUT := build/rtl
LAYOUT_OUT := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := clamp detector bootswitch phasegen holdarray phasebuf halo_macro
MACRO_BLOCKS := clamp detector bootswitch holdarray

.PHONY: all rtl layout flow plots model-sweep test sample signoff crossings diff-mismatch check clean

SHELL := /bin/bash

all: rtl layout

# logic as standard cells
rtl: $(RTL_OUT)/halo_ctrl.spice

$(RTL_OUT)/halo_ctrl.json: rtl/halo_ctrl.sv rtl/synth.tcl
	mkdir -p $(RTL_OUT)
	TMPDIR=/tmp yosys -q -l $(RTL_OUT)/synth.log -c rtl/synth.tcl

$(RTL_OUT)/halo_ctrl.spice: $(RTL_OUT)/halo_ctrl.json rtl/spice_netlist.py
	$(PYTHON) rtl/spice_netlist.py $< $@

# drawn core
# Each script runs in a folder of its own, where Magic also writes the
# generated device cells, and leaves BLOCK.gds there.
layout: $(foreach block,$(DRAWN),$(LAYOUT_OUT)/$(block)/$(block).gds) $(LAYOUT_OUT)/halo_straps/halo_straps.gds

$(LAYOUT_OUT)/%.gds:
	rm -rf $(LAYOUT_OUT)/$(*D)
	mkdir -p $(LAYOUT_OUT)/$(*D)
	cd $(LAYOUT_OUT)/$(*D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(*F).tcl </dev/null >magic.log 2>&1 \
	  || { tail -n 20 $(LAYOUT_OUT)/$(*D)/magic.log; exit 1; }
	test -s $@

$(foreach block,$(DRAWN),$(eval $(LAYOUT_OUT)/$(block)/$(block).gds: layout/$(block).tcl))
$(foreach block,$(DRAWN),$(LAYOUT_OUT)/$(block)/$(block).gds): layout/row.tcl

# The macro reads the blocks' layouts, so a change in any block rebuilds it.
$(LAYOUT_OUT)/halo_macro/halo_macro.gds: $(foreach block,$(MACRO_BLOCKS),$(LAYOUT_OUT)/$(block)/$(block).gds) layout/extblock.py

# the integrator's straps over the macro, not signed off
$(LAYOUT_OUT)/halo_straps/halo_straps.gds: layout/halo_straps.tcl layout/row.tcl $(LAYOUT_OUT)/halo_macro/halo_macro.gds

# logic through the kit's OpenROAD flow, into build/flow
flow:
	flow/run_flow.sh

# runs that the datasheet reads, those of the last sign-off
PLOT_RUNS ?= build/signoff/halo build/signoff/halo_diff
MODEL_RUNS ?= build/signoff/halo

# SFDR of the fitted model over frequency and amplitude, recorded in doc/
model-sweep:
	$(PYTHON) bench/model_sweep.py $(MODEL_RUNS)

# images for the documents, committed; each says that it is generated, and by what
plots: layout
	for block in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) layout/render.py $(LAYOUT_OUT)/$$block/$$block.gds doc/plots/$${block}_layout.png || exit 1; \
	done
	$(PYTHON) bench/datasheet_plots.py $(PLOT_RUNS)

# checks
test:
	$(PYTHON) -m pytest -q tests

sample: rtl layout
	$(SIGNOFF) sim signoff/halo.toml sample --corner tt

signoff: rtl layout
	$(SIGNOFF) run signoff/halo.toml

# Crossings of the specification's ranges, outside sign-off; the design review
# records what this prints.
crossings: rtl layout
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run bench/crossings.toml 2>&1 | tee build/crossings.log

# Differential SFDR under ten mismatch samples at ss_cold, outside sign-off; the
# datasheet records each sample's figure.
diff-mismatch: rtl layout
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run bench/diff_mismatch.toml 2>&1 | tee build/diff_mismatch.log
	grep -H sfdr_db build/signoff/diff_mismatch/spec/diff_sample/*/post.log | tee -a build/diff_mismatch.log

# Sign-off of every configuration, the open items and the tests, as CI runs
# them. Everything runs even after a failure, and any failure fails the target.
# signoff takes a job for each core that it may use, so sign-offs that run
# together get cores of their own and never start more simulations than there
# are cores. halo goes first on every core. Once its rows are read (signoff
# writes spec/values.csv then; if it never does, the rest waits for halo to
# end) it only reruns its planted faults, one simulation at a time, and the
# other configurations then run on the remaining cores. Where those leave five cores for the
# differential record's five corners and at least one for the blocks, both
# start then; otherwise the blocks start then and the record runs on every
# core after halo.
SMALL := $(filter-out %.limits.toml signoff/halo.toml signoff/halo_diff.toml,$(wildcard signoff/*.toml))
SPLIT := import os; c = sorted(os.sched_getaffinity(0)); o = c[:-1] or c; \
  print(*(",".join(map(str, s)) or "-" for s in (c, o, o[:5] if len(o) > 5 else [], o[5:])))

check: rtl layout
	@set -o pipefail; status=0; \
	read cores others record rest <<< "$$($(PYTHON) -c '$(SPLIT)')"; \
	rows=build/signoff/halo/spec/values.csv; rm -f $$rows; \
	($(SIGNOFF) run signoff/halo.toml 2>&1 | tee build/signoff-halo.log) & halo=$$!; \
	while kill -0 $$halo 2>/dev/null && [ ! -e $$rows ]; do sleep 5; done; \
	if [ "$$others" = "$$cores" ]; then wait $$halo || status=1; halo=; fi; \
	if [ "$$record" != - ]; then \
	  taskset -c $$record $(SIGNOFF) run signoff/halo_diff.toml >build/signoff-halo_diff.log 2>&1 & diff=$$!; \
	  blocks=$$rest; \
	else \
	  diff=; blocks=$$others; \
	fi; \
	for config in $(SMALL); do \
	  taskset -c $$blocks $(SIGNOFF) run $$config >build/signoff-$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	if [ -n "$$halo" ]; then wait $$halo || status=1; fi; \
	if [ -n "$$diff" ]; then \
	  wait $$diff || status=1; \
	else \
	  $(SIGNOFF) run signoff/halo_diff.toml >build/signoff-halo_diff.log 2>&1 || status=1; \
	fi; \
	for name in $(basename $(notdir $(SMALL))) halo_diff; do echo; cat build/signoff-$$name.log; done; echo; \
	echo "Open items (signoff/pending):"; cat signoff/pending; echo; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

clean:
	rm -rf build
