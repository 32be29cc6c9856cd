# krias_ctrl synthesis and typed netlist

PYTHON ?= python3

.PHONY: rtl ctrl-netlist

rtl: build/rtl/krias_ctrl.v

# map the RTL to kit cells
# TMPDIR is kept short because abc hangs where it is long.
build/rtl/krias_ctrl.v: rtl/krias_ctrl.sv rtl/synth.tcl
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl

# type it into build/ for the rebuilt check
build/rtl/krias_ctrl.spice: build/rtl/krias_ctrl.v circuits/krias_ctrl.py
	$(PYTHON) circuits/krias_ctrl.py $< $@

# rewrite the committed netlist
ctrl-netlist: build/rtl/krias_ctrl.v
	$(PYTHON) circuits/krias_ctrl.py $< circuits/krias_ctrl.spice
