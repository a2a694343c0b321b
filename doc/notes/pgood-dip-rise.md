# PGOOD rises low after a dip

In the first-cut detector, PGOOD high shorted the top four of the twelve divider elements through an hvt pfet (xsw). After a dip of VOUT to 0.6 V, PGOOD rose again at 1.156 V at tt against 1.225 V from zero charge (-69 mV), at 0.969 V at ss_cold against 1.266 V (-297 mV, below the specified 1.0 V) and 1.4 mV low at ff_hot (`signoff sim signoff/rigstart.toml pgood_dip --corner X --samples 0`, schematic, commit 9256706).

## Cause

The short emptied the four capacitors across the shorted elements. When PGOOD fell they came back at zero volts while the lower eight held their share of VS, and the divider diodes, which pass picoamperes, took milliseconds to restore the ratio.

A second cause remained once the short was removed. The pair's gates load N5 and N4 to ground, so the capacitive ratio of the divider was up to 30 % below the diodes' ratio at ss_cold (N5 at 0.35 V against 0.52 V on the first rise). The diodes move the nodes towards their own ratio over milliseconds, so the node voltages at the trip, and with them the pair's common mode, depended on how long VOUT had stayed where. With the divider unswitched but uncompensated, the rise after a dip still shifted by -123 mV at ss_cold and +28 mV at tt.

## Fix

The divider is never switched. The hysteresis comes from a branch beside xa (xh, 7.3 um by 4 um) that PGOOD switches in, which lowers the trip drop by about 13 mV. Caps from VS to N5 and N4 (xcc5 and xcc4, 7.7 and 5 um square, trimmed on pgood_dip at ss_cold) make the capacitive ratio equal to the diodes' ratio, so the diodes carry no restoring charge and the thresholds no longer depend on VOUT's history.

The first cut's fall at ss_cold (0.914 to 0.932 V over 20 seeds) was not set by the divider ratio but by xsw losing its drive near 0.92 V. Without it the fall at ss_cold spread from 0.82 to 0.99 V over 20 seeds, because the comparator is starved near 0.9 V there and the pair's offset moved the fall about 1.5 times as far as the rise. A supply floor now takes that role. E, pulled up by a long hvt pfet (xep) against a copy of the bias (xeb), gates a second switch (xhf) in series with the hysteresis branch. At ss_cold E falls near 0.95 V, the hysteresis is removed and PGOOD falls whatever the offset. At tt and ff_hot the floor lies below the falling threshold. A 3 x 3 um cap from PGOOD to X (xcx) makes every edge move X at once, which removes the chatter under a heavy load's ripple (finding D13).

The node between the two switches (H2) must carry its wire load. Without it, pgood_dip at ff_hot showed a 2 V spike on H2 when E fell and a PGOOD pulse at 0.83 V.

## Results

Schematic, commit c548f45 (comments edited since). `signoff sim signoff/rigstart.toml pgood --corner X` (nominal and 20 seeds), `pgood_dip` and `pgood_ripple` with `--samples 0`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rise, nominal (V) | 1.237 | 1.186 | 1.199 |
| Rise, 20 seeds (V) | 1.147 to 1.281 | 1.112 to 1.261 | 1.104 to 1.265 |
| Fall, nominal (V) | 0.929 | 0.948 | 0.887 |
| Fall, 20 seeds (V) | 0.891 to 1.000 | 0.922 to 0.963 | 0.810 to 0.956 |
| Hysteresis, nominal (mV) | 309 | 238 | 312 |
| Hysteresis, 20 seeds (mV) | 247 to 316 | 183 to 298 | 288 to 320 |
| Idle current at 1.5 V (uA) | 0.041 | 0.031 | 0.068 |
| Rise shift after a dip (mV) | -5.6 | -1.3 | -2.6 |
| PGOOD edges per crossing under ripple | 1 | 1 | 1 |
| Rise and fall under ripple, ramp level (V) | 0.983, 0.800 | 1.115, 0.749 | 1.175, 0.817 |

The idle current is within 3 nA of the first cut's (0.039, 0.028 and 0.072 uA). At ss_cold 5 of 20 seeds give less than 200 mV of hysteresis, because their rise is low (1.11 to 1.13 V) while the floor holds the fall at 0.92 V or more. Under the 210 mV ripple both thresholds move down, most at tt, where PGOOD rises at a ramp level of 0.983 V against 1.237 V without ripple. The ripple rectifies in the comparator, which runs from VOUT, and this is not yet corrected.
