# PGOOD chatter with a heavy load's ripple

This note belongs to the detector revisions of commits 6d53048 and 6612fa5, which were not kept (see the note on the detector revisions). The committed detector is the third revision, described in the note on the rise after a dip.

The pgood_ripple bench ramps VOUT up to 1.6 V and down to 0.6 V at 0.5 V/ms through 10 kohm, with a 4 MHz sawtooth of 210 mV peak to peak added (the swing seen at 300 mV and 5 uA). On the first cut it counted 15 PGOOD edges on the rising crossing at tt, and the first edge came at 1.389 V against 1.233 V without ripple (`signoff sim signoff/rigstart.toml pgood_ripple --corner tt`, schematic).

## Cause

The bias chain, the mirror and the first inverter ran from VOUT. Near the trip, X moves a few tens of mV per microsecond, while the ripple moved the inverter's threshold and coupled into X by more than that, so the output toggled on every ripple cycle until X was well past the threshold. The divider short that gave the hysteresis went through an hvt switch far too slow to follow pulses of about 100 ns, so the hysteresis did not engage during the chatter.

## Fix

The bias chain, the pair's mirror and its tail run from VC, VOUT filtered by a long lvt pfet and 3.2 pF (about 1 us). The output is a Schmitt trigger supplied from VOUT, whose window is wider than the threshold movement that the ripple causes. The hysteresis is a pair branch (xh) switched in by PGOOD, which acts within one gate delay. With an earlier sizing (xh W = 6 um, Schmitt feedback L = 0.5 um), pgood_ripple counted one edge on each crossing at tt, with the rise at 1.269 V under ripple against 1.258 V without it. With the second gain stage and the mirror-side hysteresis, pgood_ripple at tt counts one edge on the rise (1.220 V) and three on the fall (0.848 V). With the capacitors on X and Y reduced to 3 x 3 and 2 x 2 um it counted one edge each way at tt, but that sizing brought back the start-up pulse at ss_cold (see the note on the start-up pulse), so the larger capacitors stay and the falling chatter is open. ss_cold and ff_hot are not run on this sizing.
