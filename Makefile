PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all fsm layout layout-plot sizing test signoff system benches clean

all: fsm layout

fsm: build/cal_fsm/cal_fsm.spice

build/cal_fsm/cal_fsm.spice: rtl/cal_fsm.sv rtl/cal_fsm.tcl rtl/build_netlist.py
	$(PYTHON) rtl/build_netlist.py

layout: build/gds/pump.gds

build/gds/pump.gds: layout/pump.py
	$(PYTHON) layout/pump.py

layout-plot: layout
	$(PYTHON) layout/plot.py

sizing:
	$(PYTHON) sizing/gmid.py

test: fsm
	$(PYTHON) -m pytest -q tests

signoff: fsm layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

system: fsm
	signoff sim signoff/rigstart.toml system --corner tt

BENCHES := tap_step diode clamp_iv clamp_edge monitor comparator_offset

benches: fsm
	@for bench in $(BENCHES); do signoff sim signoff/rigstart.toml $$bench --corner tt || exit 1; done

clean:
	rm -rf build
