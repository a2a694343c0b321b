# clamp_taps: VOUT crept at the end of the hold at ss_cold

The row of the project's own `clamp_settled` holds the 13-stage VOUT of clamp_taps to a move of 1 mV or less over the last 100 us of the hold. At ss_cold it moved 1.3 mV (CI run of d305dd0: 1.34 mV; `signoff sim signoff/rigstart.toml clamp_taps --corner ss_cold` of 164ffbb: 1.30 mV; CI run of 517ab68: 1.31 mV), while tt and ff_hot moved 0.00 and -0.04 mV in the CI run of 517ab68. With the caps from VOUT to N4 and N5 resized (section Tried) it moves -0.05 mV.

## What the run showed
Cycle averages of VOUT over 20 us windows of the signoff sim run of 164ffbb (300 mV, 0.1 uA, 13 stages):

| Time | 1.0 ms | 1.5 ms | 2.0 ms | 2.5 ms | 3.0 ms | 3.5 ms |
|---|---|---|---|---|---|---|
| VOUT | 1.6485 V | 1.6356 V | 1.6328 V | 1.6351 V | 1.6400 V | 1.6462 V |
| Move over the last 100 us | -3.73 mV (at 1.1 ms) | -1.55 mV | -0.06 mV | +0.73 mV | +1.13 mV | +1.30 mV |

VOUT fell to 1.633 V at 2.0 ms and then rose again at a rate that was still growing at 3.5 ms. The 11, 9 and 7-stage windows after the hold moved by the same 1.3 mV per 100 us, so the creep belonged to the clamp, not to the pump.

## Cause
The clamp alone, fed from 5 V behind 650 kohm into 22 pF and 0.1 uA (the source of clamp_edge), reproduces the creep at ss_cold in about a CPU-second per 4 ms: 1.6498, 1.6345 and 1.6475 V at 1.0, 2.0 and 3.5 ms, and +1.27 mV over the last 100 us at 3.5 ms. A 40 ms run of the same deck ends at 1.7236 V, the operating point of clamp_loop, and the late rise has a time constant of about 4.8 ms. The pump's ripple is therefore not needed to explain it.

The lvt diodes of the divider carry picoamperes at ss_cold, so for the first milliseconds the MIM caps alone divide VOUT. With 10 x 10 um caps from VOUT to N4 and N5 and 27 x 27 um across the fifth diode, the caps put N4 at 0.270 of VOUT 100 us into the run and N5 - N4 at 0.053 of VOUT, against 0.200 and 0.050 at DC. The caps from VOUT put more charge on N4 and N5 than the pair's gates take at ss_cold. The trip depends on both figures, on N5 - N4 directly and on N4 through the pair's source and body voltage, and the two relax at different rates, so VOUT first falls and then rises back to the DC trip over about 20 ms.

## Tried
A hold that goes on in 100 us spans after 3 ms until VOUT's 20 us average moves less than 0.7 mV (at most 30 spans), with the taps then forced from the control block, was run by hand at ss_cold (signoff sim of that change, not committed): the in-deck average is not aligned to whole oscillator cycles and read less than 0.7 mV at 3.8 ms, while the post-processing's cycle averages read 1.35 mV there. The form was not kept, because its stopping test is not the row's measure.

### Caps from VOUT trimmed to the DC ratio at ss_cold (kept)
The cap across the fifth diode was made 30 x 30 um like the other 19, xcu4 was cut from 10 x 10 to 6.7 x 6.7 um and xcu5 from 10 x 10 to 8.4 x 8.4 um. The caps alone then divide VOUT in the DC ratio at ss_cold, so nothing is left for the diodes to settle there. At tt and ff_hot the diodes carry about 9 and 120 times more current and settle well inside the hold whatever the caps' ratio.

The sizes come from sweeps of the two caps in the Thevenin deck above at ss_cold, with N4 and N5 - N4 read 300 us into the run:

| xcu4 (um) | xcu5 (um) | xc5 (um) | N4 / VOUT | (N5 - N4) / VOUT | VOUT at 0.3 / 3.5 ms | Move at 3.5 ms |
|---|---|---|---|---|---|---|
| 10 | 10 | 27 | 0.265 | 0.0537 | 1.7053 / 1.6475 V | +1.27 mV |
| 0 | 0 | 30 | 0.092 | 0.0351 | 1.4018 / 1.7249 V (3.9 ms) | -0.88 mV |
| 6.7 | 8.2 | 30 | 0.197 | 0.0491 | 1.7556 / 1.7319 V | -0.33 mV |
| 6.7 | 8.4 | 30 | 0.1996 | 0.0500 | 1.7217 / 1.7235 V | +0.02 mV |
| 6.7 | 8.8 | 30 | 0.204 | 0.0519 | 1.6554 / 1.7042 V | +0.74 mV |
| 7.5 | 7.7 | 27 | 0.201 | 0.0498 | 1.7331 / 1.7249 V | -0.09 mV |

Other pairs on the line from 6.5 / 8.2 to 6.7 / 8.4 um are nearly as flat, because N5 - N4 is set mainly by the difference of the two caps. xcu5 is the sensitive cap: 0.1 um on its side moves the trip by about 17 mV at 300 us and the move at 3.5 ms by about 0.18 mV.

Figures of `signoff sim signoff/rigstart.toml BENCH --corner C` on 0040eb0 with this change to spice/clamp.spice (schematic, no mismatch unless stated):

| Figure | tt | ss_cold | ff_hot | Before (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| clamp_taps drift_13_mv | -0.00 | -0.05 | 0.22 | -0.00 / 1.31 / -0.04 (CI run of 517ab68) |
| clamp_taps vout_13_v | 1.7859 V | 1.7302 V | 1.7807 V | 1.7842 / 1.6508 / 1.7794 V |
| clamp_taps vout_max_v | 1.9124 V | 1.8499 V | 1.9028 V | 1.9091 / 1.8437 / 1.9023 V |
| clamp_loop pm_deg | 89.48 | 86.62 | 92.12 | 91.00 / 88.15 / 93.65 |
| clamp_edge step_max_v | 1.783 V | 1.718 V | 1.768 V | 1.760 / 1.728 / 1.762 V |
| clamp_edge step_10us_v | 1.511 V | 1.463 V | 1.592 V | 1.658 / 1.604 / 1.690 V |
| clamp_edge ramp_40us_v | 1.518 V | 1.444 V | 1.613 V | 1.646 / 1.579 / 1.643 V |
| clamp_edge ramp_end_v | 1.783 V | 1.715 V | 1.767 V | 1.727 / 1.727 / 1.760 V |
| clamp_iv i_155_na, 20 seeds, highest | 41.9 | 33.2 | 66.0 | unchanged, since caps do not enter a DC sweep |
| clamp_iv i_190_ua, 20 seeds, least | 158 | 450 | 144 | unchanged |

The cycle-averaged 13-stage VOUT at ss_cold now reads 1.7342, 1.7330, 1.7314, 1.7305 and 1.7302 V at 0.5, 1.0, 2.0, 3.0 and 3.5 ms. The same run's 11, 9 and 7-stage windows move -0.07, -0.03 and 0.00 mV.

During a fast edge the clamp now holds VOUT 0.1 to 0.15 V lower for the first tens of microseconds (step_10us_v and ramp_40us_v above), and at ss_cold VOUT comes within 10 mV of its trip about 150 us after the edge. The caps keep the ratio right during the edge, but the trip N5 - N4 itself is about 15 mV low until the tail bias is up (0.070 V at 30 us, 0.086 V at 200 us in the Thevenin run). The former larger caps from VOUT raised the ratio during edges and covered that. The highest VOUT of every edge run stays below its former value plus 25 mV and 0.16 V or more below 1.95 V.

The same Thevenin deck with 12.8 V behind 650 kohm and 5 uA of load, which makes the clamp conduct about 12 uA as at the strong end, reads 1.7412, 1.7380 and 1.7369 V at 0.3, 2.0 and 3.5 ms, against 1.7270, 1.6466 and 1.6598 V before. The system bench was not run, so the strong end's calibration share with this change is not known.

At the crossing ss_rc_low (caps low) the trim no longer matches. There the Thevenin deck moves from 1.7794 V at 0.3 ms to 1.7472 V at 3.5 ms and -0.55 mV over the last 100 us, against 1.8060 V, 1.7022 V and +0.08 mV before, and clamp_edge holds 1.781 V at most against 1.832 V. clamp_taps was not run at ss_rc_low.

A second attempt, a divider fast enough to settle inside the hold within the ff_hot current budget, was not made, because this one met every check above.
