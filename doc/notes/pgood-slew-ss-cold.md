# PGOOD falls late at ss_cold

This note belongs to the detector revisions of commits 6d53048 and 6612fa5, which were not kept (see the note on the detector revisions). The committed detector is the third revision, described in the note on the rise after a dip.

The detector now has a second gain stage, a mirror of pfet_01v8 at L = 0.5 um, hysteresis switched into the mirror's output (xp6) instead of onto a divider node, a 10-element divider with caps that restore its capacitive ratio, and a capacitor that holds X above Y while the mirror is starved during a fast ramp. A DC sweep of VOUT (schematic, own scratch deck, not a bench of the project) puts the falling threshold at 0.998 V at tt, 0.968 V at ss_cold and 0.988 V at ff_hot, and the rising threshold 1.212, 1.167 and 1.232 V.

On the pgood bench's falling ramp (0.2 V/ms) the fall comes 50 mV below the DC value at tt (0.948 V) and 180 mV below it at ss_cold (0.787 V, `signoff sim signoff/rigstart.toml pgood --corner ss_cold`, schematic), and one of 20 seeds at ss_cold does not fall above 0.6 V.

## Cause

Near 1 V at ss and 0 C the bias chain of long lvt pfets carries a few nanoamperes, and the tail sits in triode (S at about 25 mV). Close to the trip the pair's differential current is a small fraction of that, and it must move X by about 0.3 V across the mirror's drain and gate capacitance and the Miller capacitance of the second stage. The comparator is then slew-limited, not gain-limited, and the fall lags the ramp by a distance that depends on mismatch.

## Fix, not done yet

More current at low supply without exceeding 0.1 uA at 1.5 V (a bias that does not collapse below 1.1 V, for example a self-biased source instead of the pfet chain), and less capacitance on X (smaller mirror and second-stage devices, which costs matching). Replacing the bias devices by nfet_01v8_lvt was tried and made ss_cold worse.
