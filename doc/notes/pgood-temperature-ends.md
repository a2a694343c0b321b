# PGOOD's rise at the ends of the temperature range

The detector trips where one drop of its 12-diode divider (VOUT/12) equals the threshold difference of xa (nfet_01v8) and xb (nfet_01v8_lvt). That difference falls with temperature, about 0.3 mV/K a drop, while the process moves it the other way (ff above ss). The sizes were chosen so that tt at 27 C, ss at 0 C and ff at 70 C agree, and there the two shifts cancel. At ss and 70 C and at ff and 0 C they add. This fault is open, and the committed detector is the one described here.

## Fault

The pgood bench (0.2 V/ms ramp through 10 kohm), `signoff sim signoff/rigstart.toml pgood --corner C --at temp=T` on 381ec5d, nominal and 20 seeds:

| Process | Temperature | Rise, nominal | Rise, 20 seeds | Fall, 20 seeds |
|---|---|---|---|---|
| ss | 27 C | 1.168 V | 1.119 to 1.198 V | 0.840 to 0.887 V |
| ss | 70 C | 1.029 V | 0.977 to 1.061 V | 0.696 to 0.741 V |
| tt | 0 C | 1.367 V | 1.321 to 1.391 V | 1.086 to 1.166 V |
| tt | 70 C | 1.140 V | 1.089 to 1.171 V | 0.800 to 0.880 V |
| ff | 0 C | 1.481 V | 1.433 to 1.491 V | 1.218 to 1.286 V |
| ff | 27 C | 1.378 V | 1.331 to 1.403 V | 1.119 to 1.196 V |

The specification's band is 1.0 to 1.35 V. The rows pgood_rise_hot_mismatch, pgood_rise_cold and pgood_rise_cold_mismatch run the bench at ss and 70 C and at ff and 0 C in CI, and stand in `signoff/pending`.

The fall is below the project's own 0.9 V floor at ss and 27 C, ss and 70 C and tt and 70 C, where CI's pgood_fall row does not run; this stands in `signoff/pending` as pgood_fall_hot.

## Attempts

Each attempt was a netlist on a branch of its own that did not land. The runs are the same `signoff sim` commands.

1. The pair spans two drops (xa on N6, xb on N4, VOUT/6), and xb runs at 1/16.7 of xa's current density (xb 100 um and xa 20 um at L=4, mirror 0.3), which adds n UT ln(16.7) of positive slope to the threshold difference. The compensation caps moved to N6 and N4 and were retrimmed on pgood_dip. The rise came within 1.044 to 1.249 V over 20 seeds at all nine crossings of ss, tt and ff with 0, 27 and 70 C. The fall at ss_cold dropped to 0.836 to 0.874 V, pgood_ripple gave three falling edges at ff_hot, and the planted hysteresis fault kept 82 mV of hysteresis at tt, because most of the bench's 136 to 277 mV of hysteresis was the comparator's lag.
2. The same with the tail at twice the bias (xbn 2 um, xt 4 um, a bias chain of 48 long pfets) and xcc4 retrimmed. The rise was 1.080 to 1.263 V nominal over the nine crossings, the fall at ss_cold 0.928 to 0.964 V, the dip shift within 1 mV, and the planted fault failed its row. pgood_ripple still gave three edges at ss_cold and ff_hot, and the hysteresis fell to 116 to 135 mV at ss_cold (63 to 78 mV in DC), below the 167 mV that the design review's hysteresis budget asks for there.
3. On the second netlist, the kick cap xcx at 4 and 5 um, and xh widened from 6 to 12 um. Every variant still gave three falling edges in pgood_ripple at ff_hot. Under the ripple the nominal rise at ff_hot read 1.08 to 1.10 V against 1.26 V without it, so the ripple rectifies in the comparator far more than in the committed detector.

## Next

The reference of attempts 1 and 2 holds the rise band over temperature. What is missing is a comparator that keeps the ripple out (the rectification that pending `pgood_ripple_shift` already records) and a static hysteresis of about 170 mV or more, with the fall above 0.9 V at ss and 0 C. The gate-source voltages of both devices against length, current density, process and temperature are in `sizing/tables/reference.csv` (`python3 sizing/reference.py`).
