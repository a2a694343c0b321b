# PGOOD falls low at ss_cold

With the switched pair branch and the Schmitt output, the falling threshold at ss_cold spreads from 0.823 to 1.029 V over the nominal run and 20 seeds, against 0.914 to 0.932 V in the first cut (`signoff sim signoff/rigstart.toml pgood --corner ss_cold`, schematic). The hysteresis there is 251 to 350 mV. Without xh the nominal hysteresis at ss_cold is still 176 mV, so most of it comes from the comparator's low supply near 0.9 V rather than from the ladder, and it varies with mismatch. Weaker Schmitt feedback devices (L = 2 um) moved the lowest falling threshold by 10 mV only.

This is not fixed. The comparator needs more headroom at 0.9 V (a smaller drop across the supply filter, a mirror with a lower |Vgs|), so that the falling threshold is set by the divider and xh alone.
