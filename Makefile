# ------------------------------------------------------------------
# Makefile   builds and simulates the gastack macro
# ------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG    := signoff/gastack.toml
CTRL      := build/logic/gastack_ctrl

.PHONY: all logic test check

# Whole macro at typical
all: logic
	signoff sim $(CONFIG) system --corner tt

# Controller netlist
logic: $(CTRL).spice

$(CTRL).spice: logic/gastack_ctrl.sv logic/synth.tcl logic/write_spice.py
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) OUT=$(CTRL) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c logic/synth.tcl
	python3 logic/write_spice.py $(CTRL).json $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice gastack_ctrl $@

# Unit tests of the project's own measurement code
test:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Sign-off, as CI runs it
check: logic test
	signoff run $(CONFIG); status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status
