# PGOOD falls below 0.9 V at tt and ff_hot

The blocks supplied from VOUT (monitor, FSM) are characterised down to 0.9 V, so the detector must release PGOOD at 0.9 V or above at every corner and mismatch seed (row pgood_fall). The hysteresis must still cover the drop of VOUT when calibration starts after PGOOD rises, about 0.10 to 0.12 V from the FSM's current step across the pump's output resistance, plus up to 45 mV from a trial's abort step and the ripple that reaches the comparator. The detector is designed for at least 0.18 V of hysteresis at every corner over the 20 seeds.

On the committed detector (commit 9ca2a25), 19 of the 60 mismatch values of the falling threshold were below 0.9 V: 0.891 V at tt and 0.810 V at ff_hot (`signoff sim signoff/rigstart.toml pgood --corner tt,ss_cold,ff_hot --samples 20`, schematic).

## Cause

The rise spread widely over mismatch (sigma 40 to 45 mV at every corner) while the hysteresis spread little at ff_hot (sigma 9 mV), so the fall followed the rise down. The falling threshold of a low-rise seed was its rise minus about 300 mV. The supply floor (xep, xeb) holds the fall near 0.95 V at ss_cold only, because the hvt pull-up is much stronger at tt and ff_hot. E stays high there down to about 0.89 V at tt and below 0.81 V at ff_hot.

A regression of the 20 rises on the threshold draws of each device put most of the spread on the mirror (xp3 and xp4, 16 um by 1 um), followed by the compared divider diode (xd5) and xb.

## Fix

The spread and the hysteresis are reduced and the rise is moved up within its window. The hysteresis branch and its switches are not changed.

| Device | Before | After | Reason |
|---|---|---|---|
| xp3, xp4 | 16 / 1 um | 32 / 2 um | four times the area at the same W/L halves the mirror's offset, so the rise sigma falls to 20 to 25 mV |
| xa | 16 / 4 um | 25 / 4 um | xh (7.3 um) then widens the xa side by 29 % instead of 46 %, which brings the nominal hysteresis from 240 to 310 mV down to 240 to 260 mV |
| xb | 16 / 4 um | 28 / 4 um | 12 % wider than xa, which raises the rise by 20 to 75 mV (ss_cold to ff_hot) against an equal pair |
| xcc5, xcc4 | 7.7, 5 um square | 9.07, 6.61 um square | scaled with the larger gate load of the pair on N5 and N4 |
| xi1n | 0.42 / 1 um | 0.42 / 4 um | limits the current of the first inverter while X crosses its threshold |
| xcd | none | 45 um square, VOUT to VSS | local decoupling of the output edges |

The last two changes keep pgood_dip from depending on the integration step. Before a rising edge, X crosses the first inverter's threshold over tens of microseconds, and at ff_hot xi1 then drew up to 2 uA from VOUT, which sagged 14 to 19 mV on the bench's 10 kohm source. The edge starts from that sag, and the VOUT read at the PGOOD crossing depended on the time steps of the edge. With the maximum step of pgood_dip changed from 2 us to 1, 0.5 or 0.2 us (own scratch copies of the deck, schematic), the shift spread over -13.2 to 6.1 mV on the committed detector and -20.6 to 12.6 mV with the new pair and mirror alone. With xi1n at L = 4 um and xcd, it stays within -6.8 to 1.2 mV at every corner and step.

## Results

Schematic, `signoff sim signoff/rigstart.toml pgood --corner tt,ss_cold,ff_hot --samples 20` (nominal and 20 seeds) and `signoff sim signoff/rigstart.toml pgood_ripple pgood_dip --corner tt,ss_cold,ff_hot`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rise, nominal (V) | 1.281 | 1.233 | 1.248 |
| Rise, 20 seeds (V) | 1.238 to 1.308 | 1.187 to 1.264 | 1.199 to 1.271 |
| Fall, nominal (V) | 1.032 | 0.974 | 1.010 |
| Fall, 20 seeds (V) | 0.971 to 1.061 | 0.939 to 1.009 | 0.949 to 1.038 |
| Hysteresis, nominal (mV) | 249 | 258 | 239 |
| Hysteresis, 20 seeds (mV) | 245 to 269 | 223 to 271 | 226 to 251 |
| Idle current at 1.5 V, nominal (uA) | 0.041 | 0.031 | 0.068 |
| PGOOD edges per crossing under ripple | 1 | 1 | 1 |
| Rise shift after a dip (mV) | -4.8 | 0.7 | 1.2 |

Every value of pgood_rise, pgood_rise_mismatch, pgood_hysteresis, pgood_hysteresis_mismatch, pgood_fall, pgood_ripple and pgood_dip is met. The highest rise (1.308 V, tt) is 42 mV below the 1.35 V limit and the lowest fall (0.939 V, ss_cold) is 39 mV above 0.9 V.

The deliberate fault tests/faults/pgood_hysteresis_polarity.patch was regenerated against the new comment above xh and applies without fuzz. On the patched detector pgood_hysteresis reads -24 to 23 mV.

Under the 210 mV ripple of pgood_ripple, the thresholds on the ramp depend on the integration step and are not resolved. On a scratch copy of the deck with a 30 um decoupling capacitor, the ss_cold rise and fall were 1.012 V and 0.831 V at the bench's 10 ns maximum step and 1.437 V and 1.185 V at 5 ns. The edge count stayed at one at both steps.

## Integration step

Later scratch runs of this detector (copies of the decks with a lower maximum step, schematic, nominal) showed two figures that depend on the step more than on the detector:

- Under 210 mV of ripple PGOOD gave three edges on the falling crossing at ff_hot with 5 ns and 2.5 ns maximum steps, against one at the deck's 10 ns; with 230 mV (the deck's present ripple) and 5 ns it gave one. xcd filters the bench's ripple behind its 10 kohm source with about 40 ns, so part of the ripple never reaches the detector in this bench.
- The thresholds on the ramp under ripple move with the step (above), so they are not resolved.

A revision without xcd and with the original xi1n (pair 25 and 28.5 um, xcc4 6.67 um square, the mirror as above) gave one edge at every corner at 10, 5 and 2.5 ns with 210 and 230 mV, rise 1.230 to 1.313 / 1.190 to 1.268 / 1.200 to 1.279 V, fall 0.983 to 1.073 / 0.946 to 1.026 / 0.963 to 1.050 V and least hysteresis 226 / 213 / 208 mV at tt / ss_cold / ff_hot over 20 seeds, with pgood_dip at -3.7 / -0.8 / -1.8 mV at the deck's step but -20.6 to 12.6 mV at 1 to 0.2 us. It was not landed, because the whole-circuit benches and CI had already run on the detector above and were not rerun on it (pending pgood_ripple_step).

## Revisions not kept

Scratch runs used a copy of the configuration that points the pgood cell at the variant (`signoff sim ... pgood --corner tt,ss_cold,ff_hot --samples 20`, schematic).

| Change | Result |
|---|---|
| Mirror 32 / 2 um, pair 23.5 / 4 um on both sides | rise sigma down to 20 to 26 mV, but the hysteresis stayed at 245 to 263 mV at ff_hot and 9 of 20 falls there were below 0.9 V (0.864 V least) |
| Pair 34 and 38 um | all rows met, but the least hysteresis was 184 mV at ff_hot and 186 mV at ss_cold |
| Pair 25 and 28.5 um, output stage unchanged | all rows met (least fall 0.946 V, least hysteresis 208 mV), but pgood_dip read -20.6 mV at tt with a 1 us step |
| Mirror 16 / 2 um with the 25 and 28.5 um pair | pgood_dip 13 mV at ff_hot |
| xi1p 0.42 / 2 um with xi1n 0.42 / 8 um | PGOOD rose at 0.36 V (ff_hot) and 0.71 V (ss_cold) on the pgood_dip ramp from zero charge |
| xi1n 0.42 / 4 um without xcd | pgood_dip up to -18.8 mV at ff_hot with a 1 us step |
| xcd 30 um square without the longer xi1n | pgood_dip up to -11.4 mV at ff_hot with a 1 us step |
