PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all fsm layout layout-plot sizing test signoff system benches cases step-reference \
	system-transistors flow model fsm-table knee clean

all: fsm layout

fsm: build/cal_fsm/cal_fsm.spice

build/cal_fsm/cal_fsm.spice: rtl/cal_fsm.sv rtl/cal_fsm.tcl rtl/build_netlist.py
	$(PYTHON) rtl/build_netlist.py

# the FSM's OpenROAD flow on the netlist of make fsm, in build/flow
flow: fsm
	flow/run.sh build/flow

CORNERS = tt ss_cold ff_hot

# the model bench at every corner, each leaving its tap table and tap-versus-load sweep in
# build/model/CORNER
model: fsm layout
	for corner in $(CORNERS); do \
	  signoff sim signoff/rigstart.toml model --corner $$corner --out build/model/$$corner || exit 1; \
	done

# the FSM bench's tables: the model's settled VOUT per tap at every point of the search, a
# table a corner
fsm-table: model
	for corner in $(CORNERS); do \
	  $(PYTHON) model/fsm_table.py $$corner build/model/$$corner/spec/model/$$corner/fsm_table.txt \
	    rtl/cal_table_$$corner.txt || exit 1; \
	done

# the extracted pump on 13 stages under an ideal 213.5 mV clock at ff_hot, 150 mV and 1 uA,
# from the model bench's folder (design note "Pump model: the knee at ff_hot")
knee:
	$(PYTHON) model/knee.py build/model/ff_hot/spec/model/ff_hot 0.15 0.2135 1.956e6 1.0,1.0,1.0,1.0 400 1600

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

# whole-circuit cases outside CI, co-simulated: weak input near the PGOOD threshold, and
# the ends of the input range with light and heavy loads, at every corner, without the load step
CASE_CORNERS := tt,ss_cold,ff_hot

cases: fsm layout
	signoff sim signoff/rigstart.toml system --corner $(CASE_CORNERS) --at vdd=0.15 --at iload=2e-6 --at istep=0 --out build/cases/weak
	signoff sim signoff/rigstart.toml system --corner $(CASE_CORNERS) --at vdd=0.15 --at iload=1e-7 --at istep=0 --out build/cases/low_light
	signoff sim signoff/rigstart.toml system --corner $(CASE_CORNERS) --at vdd=0.3 --at iload=5e-6 --at istep=0 --out build/cases/high_heavy

# step-limit reference of the whole-circuit benches: 60 us from zero charge at 150 mV and
# 0.1 uA, where the pump and not the clamp sets VOUT, with the bench's settings and with a
# 2 ns limit; compare vout_end_v (within 5 mV) and pha_amplitude_v (within 2 %)
REFERENCE := --corner ss_cold,ff_hot --at vdd=0.15 --at iload=1e-7 --at istep=0 --at tstop=6e-5

step-reference: fsm layout
	signoff sim signoff/rigstart.toml system $(REFERENCE) --out build/step_reference/bench
	signoff sim signoff/rigstart.toml system $(REFERENCE) --at tmax=2e-9 --out build/step_reference/fine

# the whole circuit with the FSM's netlist on transistors at tt, outside CI, for its late
# flip-flop changes
system-transistors: fsm layout
	signoff sim signoff/rigstart.toml system_fsm_transistors --corner tt --out build/system_fsm_transistors
