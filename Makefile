# ------------------------------------------------------------------
# Makefile   builds and simulates the gastack macro
# ------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG    := signoff/gastack.toml
CTRL      := build/logic/gastack_ctrl
CORE      := build/layout/gastack_core
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all logic logic-bench flow layout test check model-runs wideband ripple compression plots

# Whole macro and core at typical, with their figures and open rows. A
# row missed but held in signoff/pending does not fail the build; a failed
# run or an unlisted miss does.
all: logic layout
	@status=0; \
	tools/headline.sh $(CONFIG) system build/main/system loss_db wake_us neg_deepest_ratio || status=1; \
	tools/headline.sh $(CONFIG) rf build/main/rf il_db iso_db || status=1; \
	exit $$status

# Controller netlist, as kit cells and as an Icarus image
logic: $(CTRL).spice $(CTRL).vvp

$(CTRL).v $(CTRL).json &: logic/gastack_ctrl.sv logic/synth.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) OUT=$(CTRL) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl

$(CTRL).spice: $(CTRL).json logic/write_spice.py
	python3 logic/write_spice.py $(CTRL).json $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice gastack_ctrl $@

# The co-simulation needs a timescale ahead of the mapped netlist, which has none.
$(CTRL).vvp: $(CTRL).v
	echo '`timescale 1ns/1ps' > build/logic/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s gastack_ctrl -o $@ \
	    build/logic/timescale.v $(CTRL).v $(KIT_CELLS)/verilog/primitives.v $(KIT_CELLS)/verilog/sky130_fd_sc_hd.v

# Controller testbench and reset test in Icarus, RTL and mapped netlist
logic-bench: logic
	python3 logic/bench/run.py

# The kit's OpenROAD flow on the mapped netlist, in build/flow
flow: logic
	python3 logic/flow/run.py

# Core layout, its extraction and RF wiring estimate. Magic exits 0 even
# when the script stops on an error, so the outputs are removed first and
# checked after.
layout: $(CORE)_pex.spice

$(CORE)_pex.spice: layout/gastack_core.tcl layout/gastack_core_pex.py cells/gastack_core.spice
	mkdir -p build/layout
	rm -f $(CORE).gds $(CORE)_magic.spice $(CORE)_junctions.txt $(CORE)_wiring.spice $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gastack_core.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $(CORE).gds && test -s $(CORE)_magic.spice && test -s $(CORE)_junctions.txt && test -s $(CORE)_wiring.spice
	python3 layout/gastack_core_pex.py $(CORE)_magic.spice $(CORE)_junctions.txt cells/gastack_core.spice $@

# Float-FET compression and harmonic records from the ffiv bench at every
# corner. signoff sim also exits 1 on a missed row, so the records judge
# each run by the curves and figures it left.
COMPRESSION_CORNERS := tt ss_hot ss_cold ff_hot

compression: layout
	rm -rf build/compression
	mkdir -p build/compression doc/results
	for corner in $(COMPRESSION_CORNERS); do \
	    signoff sim $(CONFIG) ffiv --corner $$corner --samples 0 --out build/compression/$$corner \
	        < /dev/null > build/compression/$$corner.log 2>&1; \
	done; \
	python3 -m model.compression doc/results/compression.rst \
	    $(foreach corner,$(COMPRESSION_CORNERS),$(corner)=build/compression/$(corner)/spec/ffiv/$(corner))

# Unit tests of the project's own measurement code
test:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Model records: the model bench at every corner, then the model's sweeps
# and ripple from each corner's parameters. signoff sim exits 1 on a missed
# row as well as on a failed run, so each record judges a run by the
# parameters and figures it left, and records a failed one.
MODEL_CORNERS := tt ss_hot ss_cold ff_hot

model-runs: layout
	mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	    rm -rf build/model/$$corner; \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner \
	        < /dev/null > build/model/$$corner.log 2>&1 || true; \
	done

wideband: model-runs
	python3 tools/model_wideband.py build/model doc/results

ripple: model-runs logic
	rm -rf build/model/spur
	signoff sim $(CONFIG) spur --corner tt --samples 0 --out build/model/spur < /dev/null > build/model/spur.log 2>&1 || true
	python3 tools/model_ripple.py build/model doc/results

# Datasheet plots: the system bench at tt and the p1db bench at every
# corner, then the sequence, compression, wideband and layout plots
plots: logic layout
	tools/plots.sh $(CONFIG) build/plots
	python3 tools/plot_wideband.py doc/results/wideband_tt.csv doc/gastack_wideband.png

# Sign-off, as CI runs it: every configuration in signoff/, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: logic test layout
	status=0; \
	for config in $(CONFIGS); do signoff run $$config < /dev/null || status=1; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	echo; echo "Processor time of the check (user, system; the shell, then its children):"; times; \
	exit $$status
