# rigstart

rigstart is a cold-start step-up converter IP in SKY130 for a wearable sensor chip fed by a body-worn thermoelectric generator. From a 100 to 300 mV source behind 2 ohm it builds a boosted rail VOUT of 1.5 V nominal, and at least 1.4 V at every corner, at 1 uA. It needs nothing but the generator to reach power-good.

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

The limits are the specification's. Rows marked (own) are the project's own. Every figure comes from the CI run of commit 517ab68 (`bash .ci/run` on a fresh clone with an empty HOME, pinned to 2 cores of this 8-core machine while six whole-circuit cases ran on the other six: 66.5 minutes, 121 CPU-minutes, exit 0; SIGNOFF PASS for the pump, SIGNOFF OPEN for rigstart, whose failures are all in `signoff/pending`). The pump is the extracted netlist (Magic, capacitance only) in pump_drive, osc_start, clamp_taps and the system bench, and every other block is the schematic. In the system bench the FSM's core runs in Icarus through d_cosim and its port buffers are transistors (co-simulated rows below).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Oscillator start, least VIN (osc_start) | at most 150 mV (stretch 100 mV at tt) | 86.7 mV | 129.4 mV | 74.7 mV |
| VOUT with the tap locked, 200 mV, 1 uA (vout_1u, vout_nominal; co-simulated) | at least 1.4 V, 1.5 V at tt | 1.772 V | 1.644 V | 1.763 V |
| Locked tap and LOCK time (co-simulated) | | 2 (11 stages), 1125.25 us | 3 (13 stages), 863.25 us | 3 (13 stages), 844.25 us |
| PGOOD time from zero charge (pgood_time; co-simulated) | at most 200 us | 52.2 us | 69.4 us | 51.2 us |
| Input power, 200 mV, 1 uA (input_power; co-simulated) | at most 400 uW at tt | 269.1 uW | | |
| Efficiency, 200 mV, 1 uA (stretch; co-simulated) | at least 2 % at tt | 0.659 % (missed) | | |
| VOUT after a load step from 1 to 5 uA (own, vout_after_step; co-simulated) | at least 1.4 V | 1.756 V | 1.614 V | 1.730 V |
| PGOOD falls after its rise, 150 mV, 0.1 uA (own, weak_end_pgood; co-simulated) | at most 0 | | 0 | 0 |
| Locked VOUT as a share of the best window's, 150 mV, 0.1 uA (own, weak_end_calibration; co-simulated) | at least 97 % | | 97.64 % | 101.67 % |
| PGOOD falls after its rise, 300 mV, 5 uA (own, strong_end_pgood; co-simulated) | at most 0 | | 0 | |
| Locked VOUT as a share of the best window's, 300 mV, 5 uA (own, strong_end_calibration; co-simulated) | at least 97 % | | 96.93 % (missed) | |
| PGOOD rising threshold, nominal and 20 seeds | 1.0 to 1.35 V | 1.238 to 1.309 V | 1.187 to 1.264 V | 1.199 to 1.271 V |
| PGOOD falling threshold, 20 seeds (own, pgood_fall) | at least 0.90 V | 0.971 to 1.061 V | 0.939 to 1.010 V | 0.949 to 1.038 V |
| PGOOD hysteresis, nominal and 20 seeds | at least 50 mV | 245 to 269 mV | 223 to 271 mV | 226 to 251 mV |
| PGOOD edges per crossing under 230 mV of ripple (own) | at most 1 | 1 | 1 | 1 |
| PGOOD rise after a dip against the first rise (own) | within 10 mV | -4.8 mV | 0.7 mV | 1.2 mV |
| Highest VOUT on any tap, 300 mV, 0.1 uA (clamp) | at most 1.95 V | 1.909 V | 1.844 V | 1.902 V |
| 13-stage drift at the end of the clamp_taps hold (own) | within 1 mV | 0.00 mV | 1.31 mV (missed) | -0.04 mV |
| Clamp loop phase margin (clamp_stability) | at least 45 deg | 91.0 deg | 88.2 deg | 93.7 deg |
| FSM netlist on transistors against the RTL, clock by clock (own, fsm_supply) | 0 failures | 0 at 1.5 V | 0 at 0.86 V | 0 at 1.95 V |
| Unknown FSM outputs after reset, Icarus (fsm_reset) | 0 | 0 | | |
| Drawn pump, VOUT on 13 stages without clamp, 200 mV, 1 uA (pump_vout) | at least 1.4 V | 9.727 V | 8.978 V | 9.701 V |

The co-simulated runs had no unknown FSM output after the reset was released and no stretch in which the pump's switch gates differed from the pair that TAP decodes to. VOUT is read four slowest pump time constants after LOCK (drift 0.75 / -1.97 / 0.00 mV against the window one time constant earlier). The strong end misses at ss_cold because the clamp's divider still settles there and moves VOUT on the locked tap (design review, section Whole-circuit cases). The whole-circuit cases outside CI, the step-limit reference and the run with the FSM on transistors are in the design review. The drawn pump's layout, budgets and checks are described in the document Pump layout.

Rows of the specification that the table does not show are open, each with its reason, in `signoff/pending`.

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

The tests, the build and the whole sign-off, as CI runs them:

    bash .ci/run

## Tools

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, Python 3 with numpy, scipy, gdstk, pytest and matplotlib, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/rigstart.toml` runs every bench at the tt, ss_cold and ff_hot corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Content |
|---|---|
| spice/ | one block a file, the top level `rigstart.spice` and the coil model |
| bench/ | ngspice decks and the scripts that read their waveforms |
| rtl/ | SystemVerilog of the calibration FSM, its Icarus benches and its synthesis |
| layout/ | gdstk script of the pump and its plot |
| sizing/ | gm/ID and delay tables (`make sizing`) |
| measure/ | waveform measurements used by the benches |
| tests/ | pytest; tests/cases holds inputs written here, tests/faults the planted faults |
| signoff/ | configuration, the copied limits and the pending list |
| doc/ | design review, design notes, pump layout |
