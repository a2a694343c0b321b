PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all fsm layout layout-plot sizing test signoff system benches cases clean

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

# whole-circuit cases outside CI: weak input near the PGOOD threshold, the ends of the
# input range with light and heavy loads, and a load step after lock, at every corner
CASE_CORNERS := tt,ss_cold,ff_hot

cases: fsm layout
	signoff sim signoff/rigstart.toml system --corner $(CASE_CORNERS) --at vdd=0.15 --at iload=2e-6 --out build/cases/weak
	signoff sim signoff/rigstart.toml system --corner $(CASE_CORNERS) --at vdd=0.15 --at iload=1e-7 --out build/cases/low_light
	signoff sim signoff/rigstart.toml system --corner $(CASE_CORNERS) --at vdd=0.3 --at iload=5e-6 --out build/cases/high_heavy
	signoff sim signoff/rigstart.toml system --corner $(CASE_CORNERS) --at istep=4e-6 --out build/cases/load_step
