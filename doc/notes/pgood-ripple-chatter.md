# PGOOD chatter with a heavy load's ripple

The pgood_ripple bench ramps VOUT up to 1.6 V and down to 0.6 V at 0.5 V/ms through 10 kohm, with a 4 MHz sawtooth of 210 mV peak to peak added (the swing seen at 300 mV and 5 uA). On the first cut it counted 15 PGOOD edges on the rising crossing at tt, and the first edge came at 1.389 V against 1.233 V without ripple (`signoff sim signoff/rigstart.toml pgood_ripple --corner tt`, schematic).

## Cause

The bias chain, the mirror and the first inverter ran from VOUT. Near the trip, X moves a few tens of mV per microsecond, while the ripple moved the inverter's threshold and coupled into X by more than that, so the output toggled on every ripple cycle until X was well past the threshold. The divider short that gave the hysteresis went through an hvt switch far too slow to follow pulses of about 100 ns, so the hysteresis did not engage during the chatter.

## Fix

The bias chain, the pair's mirror and its tail run from VC, VOUT filtered by a long lvt pfet and 3.2 pF (about 1 us). The output is a Schmitt trigger supplied from VOUT, whose window is wider than the threshold movement that the ripple causes. The hysteresis is a pair branch (xh) switched in by PGOOD, which acts within one gate delay. With an earlier sizing (xh W = 6 um, Schmitt feedback L = 0.5 um), pgood_ripple counted one edge on each crossing at tt, with the rise at 1.269 V under ripple against 1.258 V without it. The final sizing has not been rerun at tt. At ss_cold it still chatters on the falling crossing (see the note on the falling threshold at ss_cold).
