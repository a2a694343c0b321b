# PGOOD's thresholds move with the ramp of VOUT

## Fault

The PGOOD rows are measured on the pgood bench's 0.2 V/ms ramp through 10 kohm. On other ramps the same detector trips elsewhere (`signoff sim signoff/rigstart.toml pgood --corner ss_cold --samples 0` with `--at rate=200,50` and `--at rate=1000` on 2e5e5d1, schematic, nominal die):

| Corner | Ramp | Rise | Fall | Hysteresis |
|---|---|---|---|---|
| ss, 0 C | 0.05 V/ms | 1.233 V | 1.032 V | 201 mV |
| ss, 0 C | 0.2 V/ms | 1.233 V | 0.974 V | 258 mV |
| ss, 0 C | 1 V/ms | 1.295 V | 0.810 V | 485 mV |
| ss, 70 C | 0.05 V/ms | 0.984 V | 0.781 V | 203 mV |
| ss, 70 C | 0.2 V/ms | 1.029 V | 0.725 V | 304 mV |
| ss, 70 C | 1 V/ms | 1.157 V | no fall before the ramp ends at 0.6 V | |

Two limits are missed off the bench's ramp: the specification's rise of at least 1.0 V at ss and 70 C on the slow ramp (0.984 V), and the project's own floor of 0.9 V for the fall on the fast one (0.810 V at ss and 0 C). Both are listed in `signoff/pending` (pgood_rise_hot_mismatch, pgood_fall_fast).

## Cause

The detector follows VOUT with a delay, so a rising ramp trips it late (high) and a falling ramp trips it late (low), and the faster the ramp the larger the offset. The input filter (xrf, xcf) is about 2 us and does not account for it. The note "PGOOD falls late at ss_cold" traced the same behaviour on an earlier revision to a slew-limited comparator: a tail of a few tens of nanoamperes must move the mirror's output node and the second stage's Miller capacitance. That analysis was not repeated on the committed detector.

## Fix

Not done. The documents name the ramp on every PGOOD row and give the figures above (datasheet, section Electrical characteristics). A mend of the detector needs its hysteresis to be static rather than lag, and more comparator current at low VOUT within the idle budget. The same needs appear in the note "PGOOD's rise at the ends of the temperature range", where the second attempt gave 63 to 78 mV of DC hysteresis at ss_cold.
