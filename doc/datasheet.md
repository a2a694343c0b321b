# rigstart datasheet

rigstart is a cold-start step-up converter for SKY130 that runs a wearable sensor chip from a body-worn thermoelectric generator. From 100 to 300 mV behind 2 ohm it builds a boosted rail VOUT of 1.5 V nominal and at least 1.4 V at 1 uA and 200 mV at every corner, with nothing but the generator to start from. An enhanced swing ring oscillator of two native NMOS stages and four off-core coils clocks a 13-stage Dickson pump of native NMOS diodes and 10 pF MIM capacitors. A power-good detector, a shunt clamp, a sample-and-compare monitor and a calibration FSM run from VOUT. Once PGOOD rises, the FSM tries shorter pump taps (13, 11, 9 and 7 stages), keeps the one that gives the highest VOUT, locks it and stops its own clock.

## Block diagram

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

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VIN | input | | generator input, 100 to 300 mV behind 2 ohm |
| VSS | ground | | |
| LA, LB | coil | VIN | drains of the oscillator pair, to L1A and L1B from VIN and to L2A and L2B |
| PHA, PHB | coil | VIN | phase nodes, the far ends of L2B and L2A |
| VOUT | output | | boosted rail, load 20 pF plus 0.1 to 5 uA |
| PGOOD | output | VOUT | power good, high between its rise and its fall |
| TAP1, TAP0 | output | VOUT | locked tap code, (active stages - 7) / 2 |
| LOCK | output | VOUT | high once the tap is locked |
| CLK | input | VOUT | 1 MHz calibration clock |

The four coils are outside the IP: L1A and L1B of 10 uH, L2A and L2B of 40 uH, each with a Q of 8 at 2 MHz.

## Operating conditions

| Parameter | Range |
|---|---|
| Source | 100 to 300 mV behind 2 ohm |
| Load on VOUT | 20 pF plus 0.1 to 5 uA |
| Temperature | 0 to 70 C |
| Start | every node at zero charge |
| CLK | 1 MHz, swinging from VSS to VOUT |

PGOOD rises only above a least input that grows with the load. At 150 mV with 5 uA, from zero charge, VOUT reaches only 0.116 V in 2 ms at ss_cold and 0.170 V at ss and 70 C, and PGOOD does not rise (system bench, `signoff sim signoff/rigstart.toml system --corner ss_cold --samples 0 --at vdd=0.15 --at iload=5e-6 --at istep=0` on 2e5e5d1).

## Operation

Below about 0.6 V of VOUT the logic cannot switch, every bypass gate stays low and the pump runs 13 stages. The detector holds PGOOD low from zero charge, which keeps the FSM in reset with its clock gate closed. When PGOOD rises, the reset is released through a two-flop synchroniser and the FSM waits one settling window of 256 clocks before it samples VOUT into hold A. It then steps the tap down by two stages, waits another window, samples into hold B and strobes the comparator. A trial is kept only when it beats the reference by the acceptance margin of 1.2 to 1.35 %, so taps that the clamp holds level keep the longer pump, and it is checked every 4 us and abandoned at once when VOUT falls 2.8 to 3.5 % below the reference. After the final tap has had one more window, LOCK rises, TAP holds the code and the clock gate closes. A fall of PGOOD resets the FSM to 13 stages, and it calibrates again after the next rise.

The shunt clamp compares two of its 20 divider drops with the threshold difference of nfet_01v8 and nfet_01v8_lvt plus a term that rises with temperature, so its level moves less than 8 mV from 0 to 70 C. It conducts 1 uA at 1.55 to 1.56 V with slow transistors, 1.64 V with typical and 1.71 V with fast ones, and 10 uA about 15 mV higher (`clamp_iv` at every crossing of process and temperature, `signoff sim` on bba08e9). The detector's thresholds still follow the temperature, and its rise leaves the specified band at the ends of the range (see below).

## Electrical characteristics

Source: extracted means the pump's layout extracted by Magic (capacitance only) with every other block as its schematic; schematic means the blocks' schematics; model means the Verilog-A model of the pump with parameters from block simulations at the same corner. Co-simulated figures run the FSM's core in Icarus inside ngspice with its port buffers on transistors. Every figure below comes from the CI run of 6112646 (`signoff run signoff/rigstart.toml` and, for the pump, `signoff/pump.toml`), unless its run is named.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|
| Oscillator start, least VIN | pump of 13 stages, 20 pF and 1 uA | 86.7 mV | 129.4 mV | 74.7 mV | at most 150 mV | extracted |
| VOUT, tap locked | 200 mV, 1 uA | 1.6419 V | 1.5629 V | 1.7211 V | at least 1.4 V, 1.5 V at tt | extracted, co-simulated |
| Locked tap and LOCK time | 200 mV, 1 uA | 3 (13 stages), 862.25 us | 3 (13 stages), 890.25 us | 3 (13 stages), 848.25 us | | extracted, co-simulated |
| VOUT after a load step to 5 uA | 200 mV | 1.6319 V | 1.5490 V | 1.7055 V | at least 1.4 V (own) | extracted, co-simulated |
| PGOOD time from zero charge | step to 200 mV, 20 pF and 1 uA | 68.35 us | 96.42 us | 55.17 us | at most 200 us | extracted, co-simulated |
| Input power | 200 mV, 1 uA | 268.64 uW | | | at most 400 uW | extracted, co-simulated |
| Efficiency | 200 mV, 1 uA | 0.611 % | | | 2 % (stretch) | extracted, co-simulated |
| PGOOD rising threshold | 0.2 V/ms ramp; nominal; 20 seeds | 1.28123 V; 1.238 to 1.308 V | 1.23267 V; 1.187 to 1.264 V | 1.24815 V; 1.199 to 1.271 V | 1.0 to 1.35 V | schematic |
| PGOOD falling threshold | 0.2 V/ms ramp; 20 seeds | 0.971 to 1.061 V | 0.939 to 1.009 V | 0.949 to 1.038 V | at least 0.90 V (own) | schematic |
| PGOOD hysteresis | 0.2 V/ms ramp; nominal; 20 seeds | 249.25 mV; 245 to 269 mV | 258.263 mV; 223 to 271 mV | 238.566 mV; 226 to 251 mV | at least 50 mV | schematic |
| Highest VOUT on any tap | 300 mV, 0.1 uA | 1.7664 V | 1.6825 V | 1.8432 V | at most 1.95 V | extracted |
| Clamp loop phase margin | conducting | 94.24 deg | 93.74 deg | 93.34 deg | at least 45 deg | schematic |
| Calibration, least locked VOUT against the best tap's | 150 to 300 mV, 0.1 to 5 uA, where PGOOD rises | 0.0 % | 99.40 % | 0.0 % | at least 97 % (missed) | model |
| Model against the extracted pump | 13 stages, 200 mV, 1 uA, no clamp | -3.83 % | -4.29 % | -3.49 % | within 5 % | model and extracted |
| Monitor decision error | comparator offset (the larger of the worst of 20 seeds and 3 sigma) and ripple at 5 uA, against VOUT at PGOOD's rise | 0.806 % | 0.837 % | 0.826 % | at most 1.2 % (own) | schematic |
| Weak end, locked VOUT against the best window's | 150 mV, 0.1 uA | | 100.27 % | 101.52 % | at least 97 % (own) | extracted, co-simulated |
| Strong end, locked VOUT against the best window's | 300 mV, 5 uA | | 100.11 % | | at least 97 % (own) | extracted, co-simulated |
| FSM setup and hold slack | slow (ss, -40 C, 1.28 V) and fast (ff, -40 C, 1.95 V) Liberty, 5 % derate | 7.801 ns and 0.15 ns | | | at least 0 ns | routed netlist |

The PGOOD rows hold on the pgood bench's 0.2 V/ms ramp through 10 kohm. The detector lags VOUT, so on a slower ramp PGOOD falls higher, with less hysteresis, and may rise lower, and on a faster ramp the reverse: at ss_cold (nominal) it rises at 1.233 V and falls at 0.974 V on 0.2 V/ms (258 mV of hysteresis), rises at 1.233 V and falls at 1.032 V on 0.05 V/ms (201 mV), and rises at 1.295 V and falls at 0.810 V on 1 V/ms (485 mV); at ss and 70 C it rises at 1.029 V on 0.2 V/ms and at 0.984 V, below the specified 1.0 V, on 0.05 V/ms, and on 1 V/ms it does not fall above 0.6 V (`signoff sim signoff/rigstart.toml pgood --corner ss_cold --samples 0` with `--at rate=200,50` and `--at rate=1000` on 2e5e5d1).

The calibration row misses because the model's search finds points where PGOOD cycles and no tap locks, four at tt and eight at ff_hot. With the earlier clamp these lay within 1 mV above PGOOD's crossing at 3.5 and 5 uA at tt, and at ff_hot where the model's 13-stage VOUT falls off a fold that the extracted pump does not have; where the points of this run lie was not read out. Wherever a tap locks, the locked VOUT is 97.58 % or more of the best tap's at tt, 99.40 % at ss_cold and 100 % at ff_hot. Two whole-circuit runs at ff_hot points where the model cycles locked 13 stages with no fall. The reasons are given in the design review (section Pump model), the design note "Pump model: the knee at ff_hot" and `signoff/pending`.

### Ends of the temperature range

The table above holds tt at 27 C, ss at 0 C and ff at 70 C. The rows below run the same benches at the other ends of the 0 to 70 C range, ss with R and C high and ff with R and C low, as at those corners. Runs are `signoff sim` on the commit named (document Corner crossings, section Ends of the temperature range), except the falls at ss 70 C and ff 0 C, which are read from the run logs of the 2-core CI run of 21a2ffb.

| Parameter | Condition | ss, 70 C | tt, 0 C | tt, 70 C | ff, 0 C | Limit | Source |
|---|---|---|---|---|---|---|---|
| Highest VOUT on any tap | 300 mV, 0.1 uA | 1.681 V (0bafcf8) | 1.757 V (0bafcf8) | 1.767 V (bba08e9) | 1.838 V (0bafcf8) | at most 1.95 V | extracted |
| VOUT, tap locked | 200 mV, 1 uA | 1.5628 V (fefc4d4) | 1.6273 V (8d7fd07) | 1.6454 V (8d7fd07) | 1.6906 V (bba08e9) | at least 1.4 V | extracted, co-simulated |
| PGOOD rising threshold | 0.2 V/ms ramp; nominal; 20 seeds | 1.029 V; 0.977 to 1.061 V (missed) | 1.367 V; 1.321 to 1.391 V (missed) | 1.140 V; 1.089 to 1.171 V | 1.481 V; 1.433 to 1.491 V (missed) | 1.0 to 1.35 V | schematic (381ec5d) |
| PGOOD falling threshold | 0.2 V/ms ramp; 20 seeds | 0.696 to 0.741 V (21a2ffb, missed) | 1.086 to 1.166 V (381ec5d) | 0.800 to 0.880 V (381ec5d, missed) | 1.218 to 1.286 V (21a2ffb) | at least 0.90 V (own) | schematic |
| PGOOD hysteresis | 0.2 V/ms ramp; nominal; 20 seeds | 304 mV; 268 to 330 mV | 227 mV; 216 to 240 mV | 294 mV; 285 to 302 mV | 217 mV; 196 to 228 mV | at least 50 mV | schematic (381ec5d) |

The detector's lag, described below the table above, applies to these rows too. The detector trips on a threshold difference that falls with temperature, so its rise leaves the band at the cold end with typical and fast transistors and at the hot end with slow ones. At 70 C it falls below the project's own 0.9 V floor with slow and typical transistors, and with slow transistors at 27 C too (0.840 to 0.887 V, design note "PGOOD's rise at the ends of the temperature range"). Both are open in `signoff/pending` (design notes "PGOOD's rise at the ends of the temperature range" and "PGOOD's thresholds move with the ramp of VOUT").

## Calibration

The settling window is 256 clocks of the 1 MHz clock, at least four slowest time constants of the pump at the slowest corner. The acceptance margin and the abort step are set by a deliberate imbalance of the sampler's capacitive dividers. The FSM's logic, reset and sequence are checked in Icarus against behavioural tables and against the model's settled VOUT per tap at every point of the search at every corner (`fsm` bench), and its netlist on kit transistors against the RTL clock by clock from the lowest VOUT at ss_cold (`fsm_supply`).

## Curves

Start-up at tt, 200 mV, 20 pF and 1 uA, with the load step to 5 uA (extracted pump, co-simulated FSM; CI run of 6112646):

![start-up](startup.png)

Settled VOUT against load on each tap at 150 and 300 mV (model at tt, idle current; crosses: the extracted pump with the clamp at 150 mV and 1 uA in the model bench's transient; CI run of 6112646):

![VOUT against load](vout_load.png)

PGOOD's rising and falling thresholds over 20 seeds (schematic, 0.2 V/ms ramp; CI run of 508c8b2):

![PGOOD thresholds](pgood_seeds.png)

Clamp current against VOUT (schematic, the model bench's block simulation; CI run of 6112646):

![clamp I-V](clamp_iv.png)

The pump's layout, 557.0 x 192.4 um (document Pump layout):

![pump layout](pump_layout.png)
