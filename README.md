# rigstart

rigstart is a cold-start step-up converter IP in SKY130 for a wearable sensor chip fed by a body-worn thermoelectric generator. From a 100 to 300 mV source behind 2 ohm it builds a boosted rail VOUT of 1.5 V nominal, and at least 1.4 V at every corner, at 1 uA. It needs nothing but the generator to reach power-good.

An enhanced swing ring oscillator of two native NMOS stages and off-core coils clocks a 13-stage Dickson pump of native NMOS diodes and MIM capacitors. A power-good detector, a shunt clamp, a sample-and-compare monitor and a calibration FSM run from VOUT. After power-good the FSM hill-climbs over the pump taps (13, 11, 9 or 7 stages), locks the one that gives the highest VOUT and gates its own clock.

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

Figures from the schematic (no block is drawn yet), from the whole sign-off run of the first landing (`signoff run signoff/rigstart.toml`). The limits are the specification's.

RESULTS_TABLE

Rows of the specification that the table does not show are open, each with its reason, in `signoff/pending`.

## Running it

The whole-circuit start-up at tt (zero charge, step to 200 mV, 20 pF and 1 uA) prints the time to PGOOD, the locked VOUT, the tap and the input power:

    make system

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
| sizing/ | gm/ID and delay tables (`make sizing`) |
| measure/ | waveform measurements used by the benches |
| tests/ | pytest; tests/cases holds inputs written here |
| signoff/ | configuration, the copied limits and the pending list |
| doc/ | design review, design notes |
