# rigstart

rigstart is a cold-start step-up converter IP in SKY130 for a wearable sensor chip fed by a body-worn thermoelectric generator. From a 100 to 300 mV source behind 2 ohm it builds a boosted rail VOUT of 1.5 V nominal, and at least 1.4 V at every corner at 1 uA from 200 mV. It needs nothing but the generator to reach power-good.

An enhanced swing ring oscillator of two native NMOS stages and off-core coils clocks a 13-stage Dickson pump of native NMOS diodes and MIM capacitors. A power-good detector, a shunt clamp, a sample-and-compare monitor and a calibration FSM run from VOUT. After power-good the FSM hill-climbs over the pump taps (13, 11, 9 or 7 stages), locks the one that gives the highest VOUT and gates its own clock. A trial tap is accepted only when it beats the reference by a margin of 1.2 to 1.35 %, so that taps which the clamp holds level keep the longer pump, and it is checked every 4 us and abandoned at once when VOUT falls 2.8 to 3.5 % below the reference. The FSM's state runs on every second clock edge, and a short build of it (4-clock windows) keeps its sequence on transistors at 0.86 V at ss and 0 C.

```
          2 ohm        L1A           L2A
 TEG  ---/\/\--+-- VIN --UUU-- LA --UUU------+
               |        L1B           L2B    |   PHB
               |   +----UUU-- LB --UUU--+    |    |
               |   |                    |    |    |
               |  esro: native pair MA (drain LA, gate PHA), MB (drain LB, gate PHB), tanks
               |                        PHA  |    |
               +-------- pump: 13 Dickson stages, clocked by PHA and PHB -------- VOUT --+-- clamp
                            BYP[2:0] hold nodes 1-2, 3-4 or 5-6 at VIN                 +-- pgood ----- PGOOD
                                 ^                                                     +-- sampler + comparator
                                 +---------------- cal_fsm <-- CLK (1 MHz) <-----------+
                                                     +--> TAP[1:0], LOCK
```

## Results

The limits are the specification's. Rows marked (own) are the project's own. Every figure comes from the CI run of commit 6112646 (`bash .ci/run` on a fresh clone with an empty HOME, on all 8 cores of this machine), which took 61.2 minutes and 374.6 CPU-minutes and exited 1. It ended SIGNOFF PASS for the pump, with pytest's 84 tests passed and the three planted faults caught, and SIGNOFF FAIL for rigstart. Its failures were the rows on `signoff/pending` (calibration, model_pgood_falls and PGOOD's rise at ss 70 C and ff 0 C) and fsm_supply at ss_cold, which ran past its 20-minute time-out on a machine where every simulation took two to three times its earlier CPU. That time-out is now 45 minutes. The last whole CI, of 21a2ffb (fresh clone, empty HOME), gave the same worst figure in every row as that run and exited 0 with SIGNOFF OPEN for rigstart, its only failures the rows on `signoff/pending`: pinned to 2 cores it took 121.0 minutes and 231.9 CPU-minutes, over the 120 minutes and 160 CPU-minutes of a 2-core CI (`ci_cpu` in `signoff/pending`), and on six cores 55.5 minutes (design review, section CPU). The rows at 0 and 70 C run the same benches with the temperature given in the row, and the other ends of the temperature range are hand runs in the document Corner crossings. The pump is the extracted netlist (Magic, capacitance only) in pump_drive, osc_start, clamp_taps, the model bench and the system bench, and every other block is the schematic. In the system bench the FSM's core runs in Icarus through d_cosim and its port buffers are transistors (co-simulated rows below). The model rows come from the Verilog-A model with parameters from block simulations in the same bench at each corner. The datasheet is `doc/datasheet.md`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Oscillator start, least VIN (osc_start) | at most 150 mV (stretch 100 mV at tt) | 86.7 mV | 129.4 mV | 74.7 mV |
| VOUT with the tap locked, 200 mV, 1 uA (vout_1u, vout_nominal; co-simulated) | at least 1.4 V, 1.5 V at tt | 1.642 V | 1.563 V | 1.721 V |
| Locked tap and LOCK time (co-simulated) | | 3 (13 stages), 862.25 us | 3 (13 stages), 890.25 us | 3 (13 stages), 848.25 us |
| PGOOD time from zero charge (pgood_time; co-simulated) | at most 200 us | 68.4 us | 96.4 us | 55.2 us |
| Input power, 200 mV, 1 uA (input_power; co-simulated) | at most 400 uW at tt | 268.6 uW | | |
| Efficiency, 200 mV, 1 uA (stretch; co-simulated) | at least 2 % at tt | 0.611 % (missed) | | |
| VOUT after a load step from 1 to 5 uA (own, vout_after_step; co-simulated) | at least 1.4 V | 1.632 V | 1.549 V | 1.706 V |
| VOUT with the tap locked at 70 C, 200 mV, 1 uA (own, vout_1u_hot; ss at 70 C; co-simulated) | at least 1.4 V | | 1.563 V | |
| PGOOD falls after its rise, 150 mV, 0.1 uA (own, weak_end_pgood; co-simulated) | at most 0 | | 0 | 0 |
| Locked VOUT as a share of the best window's, 150 mV, 0.1 uA (own, weak_end_calibration; co-simulated) | at least 97 % | | 100.27 % | 101.52 % |
| PGOOD falls after its rise, 300 mV, 5 uA (own, strong_end_pgood; co-simulated) | at most 0 | | 0 | |
| Locked VOUT as a share of the best window's, 300 mV, 5 uA (own, strong_end_calibration; co-simulated) | at least 97 % | | 100.11 % | |
| PGOOD rising threshold, 0.2 V/ms ramp, nominal and 20 seeds | 1.0 to 1.35 V | 1.238 to 1.308 V | 1.187 to 1.264 V | 1.199 to 1.271 V |
| PGOOD falling threshold, 0.2 V/ms ramp, 20 seeds (own, pgood_fall) | at least 0.90 V | 0.971 to 1.061 V | 0.939 to 1.009 V | 0.949 to 1.038 V |
| PGOOD hysteresis, 0.2 V/ms ramp, nominal and 20 seeds | at least 50 mV | 245 to 269 mV | 223 to 271 mV | 226 to 251 mV |
| PGOOD rising threshold at 70 C (ss) and 0 C (ff), 0.2 V/ms ramp, nominal and 20 seeds (own, pgood_rise_hot, pgood_rise_cold) | 1.0 to 1.35 V | | 0.977 to 1.061 V (missed) | 1.433 to 1.491 V (missed) |
| PGOOD hysteresis at 70 C (ss) and 0 C (ff), 0.2 V/ms ramp, nominal and 20 seeds (own, pgood_hysteresis_hot, pgood_hysteresis_cold) | at least 50 mV | | 268 to 330 mV | 196 to 228 mV |
| PGOOD edges per crossing under 230 mV of ripple, 0.5 V/ms ramp (own) | at most 1 | 1 | 1 | 1 |
| PGOOD rise after a dip against the first rise, 0.5 V/ms ramp (own) | within 10 mV | -4.8 mV | 0.7 mV | 1.2 mV |
| Highest VOUT on any tap, 300 mV, 0.1 uA (clamp) | at most 1.95 V | 1.766 V | 1.683 V | 1.843 V |
| Highest VOUT on any tap at 0 C, 300 mV, 0.1 uA (own, clamp_cold; tt and ff at 0 C) | at most 1.95 V | 1.757 V | | 1.838 V |
| 13-stage drift at the end of the clamp_taps hold (own) | within 1 mV | -0.09 mV | -0.01 mV | -0.38 mV |
| Clamp loop phase margin (clamp_stability) | at least 45 deg | 94.2 deg | 93.7 deg | 93.3 deg |
| Calibration: least locked VOUT against the best tap's, 150 to 300 mV, 0.1 to 5 uA (calibration; model) | at least 97 % | 0 % (missed) | 99.40 % | 0 % (missed) |
| Search points where PGOOD falls while calibrating (own, model_pgood_falls; model) | at most 0 | 4 (missed) | 0 | 8 (missed) |
| Model against the extracted pump, 13 stages, 200 mV, 1 uA, no clamp (model_agreement) | within 5 % | -3.83 % | -4.29 % | -3.49 % |
| Model against the extracted pump with the clamp (own, model_agreement_clamp) | within 5 % | 0.41 % | 0.62 % | -0.19 % |
| FSM bench's table against the model's points at the corner (own, fsm_table_unmatched, fsm_table_drift) | 0 points, at most 2 mV | 0, 0.0 mV | 0, 0.0 mV | 0, 0.0 mV |
| Monitor decision error against VOUT at PGOOD's rise (own, decision_error) | at most 1.2 % | 0.806 % | 0.837 % | 0.826 % |
| FSM netlist on transistors against the RTL, clock by clock (own, fsm_supply) | 0 failures | 0 at 1.5 V | 0 at 0.86 V | 0 at 1.95 V |
| Unknown FSM outputs after reset, Icarus (fsm_reset) | 0 | 0 | | |
| FSM setup and hold slack, slow and fast Liberty, 5 % derate (fsm_setup_slack, fsm_hold_slack) | at least 0 ns | 7.801 ns, 0.150 ns | | |
| FSM routing violations (fsm_route) and netlist equivalence (own, fsm_equivalence) | 0 | 0 and 0 | | |
| Drawn pump, VOUT on 13 stages without clamp, 200 mV, 1 uA (pump_vout) | at least 1.4 V | 9.727 V | 8.978 V | 9.701 V |

The PGOOD thresholds hold on the pgood bench's 0.2 V/ms ramp; the detector lags VOUT, so a slower or faster ramp moves them (datasheet, section Electrical characteristics). Above 0 C with slow transistors and at 70 C with typical ones PGOOD falls below the own 0.9 V floor even on that ramp (datasheet, section Ends of the temperature range; `pgood_fall_hot` in `signoff/pending`).

Wherever the model's search locks, the locked VOUT is 97.58 / 99.40 / 100 % or more of the best tap's at tt / ss_cold / ff_hot (cal_ratio_locked_min_pct). The calibration row misses because the search, which bisects PGOOD's crossing at every load and draws the FSM's current as measured at the corner, finds points where PGOOD cycles and no tap locks, four at tt and eight at ff_hot. With the earlier clamp these were points within 1 mV above the crossing at 3.5 and 5 uA at tt, and at ff_hot points where the model's 13-stage VOUT falls off a fold that the extracted pump does not have; where the points of this run lie was not read out. Two co-simulated whole-circuit runs at ff_hot points locked with no fall (design note "Pump model: the knee at ff_hot", design review section Pump model). The release state is SIGNOFF OPEN at best: the rows in `signoff/pending` are open, and no release can be cut while one of them stands.

## Running it

The whole-circuit start-up at tt (zero charge, step to 200 mV, 20 pF and 1 uA, then a load step to 5 uA) prints the time to PGOOD, the locked tap and LOCK time, the settled VOUT, the input power and VOUT after the step:

    make system

The whole-circuit benches run the FSM's core in Icarus inside ngspice (d_cosim, the kit's functional cell models) and keep its port buffers on transistors from VOUT. The core's own current is measured on transistors at the start of each run and drawn from VOUT. The same run with the whole FSM netlist on transistors, outside CI, is

    make system-transistors

The benches that no row of the specification uses (tap_step, diode, clamp_iv, clamp_edge, monitor, comparator_offset) run at tt with

    make benches

The whole-circuit cases (150 mV with 2 uA and with 0.1 uA, 300 mV with 5 uA, at tt, ss_cold and ff_hot) run with

    make cases

and the step-limit reference of the whole-circuit benches (60 us at 150 mV and 0.1 uA, the bench's settings against a 2 ns limit) with

    make step-reference

The crossings of the specification's ranges, defined in `bench/crossing.toml`, are listed with their commands in the document Corner crossings.

The pump's layout is written to `build/gds/pump.gds`, and its picture with area and extracted wiring capacitance to `doc/pump_layout.png`, with

    make layout
    make layout-plot

The pump model's bench at every corner (block simulations, agreement with the extracted pump, the tap-versus-load sweep and the calibration search with the FSM's RTL in Icarus), each in build/model/CORNER, runs with

    make model

and the FSM bench's tables, one a corner (rtl/cal_table_CORNER.txt), are made from it with `make fsm-table`; the model bench in CI compares its points with the committed table of its corner. `make knee` runs the extracted pump under an ideal clock at ff_hot, 150 mV and 1 uA (design note "Pump model: the knee at ff_hot"). The FSM's OpenROAD flow runs in build/flow with

    make flow

The datasheet's plots are drawn from the run folders of a whole sign-off run with `python3 doc/plots.py build/signoff/rigstart/spec`.

The tests, the build and the whole sign-off, as CI runs them:

    bash .ci/run

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, OpenVAF, OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME` and KLayout, Python 3 with numpy, scipy, gdstk, pytest and matplotlib, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/rigstart.toml` runs every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file, the top level `rigstart.spice` and the coil model |
| bench/ | ngspice decks and the scripts that read their waveforms |
| rtl/ | SystemVerilog of the calibration FSM, its Icarus benches, its synthesis and the FSM bench's tables, one a corner |
| model/ | Verilog-A model of the pump, its block simulations, fits and calibration search |
| flow/ | OpenROAD flow configuration, constraints and script of the FSM |
| layout/ | gdstk script of the pump and its plot |
| sizing/ | gm/ID and delay tables (`make sizing`) |
| measure/ | waveform measurements used by the benches |
| tests/ | pytest; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | configuration, the copied limits and the pending list |
| doc/ | datasheet, design review, design notes, pump layout, the datasheet's plots and their script |
