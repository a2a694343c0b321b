# PGOOD pulse at start-up

This note belongs to the detector revisions of commits 6d53048 and 6612fa5, which were not kept (see the note on the detector revisions). The committed detector is the third revision, described in the note on the rise after a dip.

With the mirror's output on the nfet_01v8 side and a second stage added, PGOOD rose at 0.46 V at tt and stayed high (`signoff sim signoff/rigstart.toml pgood --corner tt`, schematic). One ff_hot seed of the previous detector also rose at 0.29 V.

## Cause

While VOUT ramps, the mirror's gate node Y is lifted by its capacitance to VC faster than the starved pair can pull it down, so the mirror stays off and xa pulls X low. X low turns the second stage fully on, and the Schmitt trigger sees its input high. The drain junction of the second-stage pfet also couples Z to VC while the sink is still unbiased.

## Fix

A MIM capacitor from X to VC (xcx) keeps X above Y during the ramp, so the second stage stays off, and a capacitor on Z (xcz) holds it low until the bias is up. With them no seed at any corner rose below 0.3 V on the pgood bench, and the pgood_dip bench (0.5 V/ms from zero charge) rose normally at ss_cold. Reducing xcx to 3 x 3 um brought the ss_cold start-up pulse back at 0.5 V/ms (first rise at 0.86 V).
