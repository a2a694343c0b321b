# PGOOD thresholds follow VOUT's history

This note belongs to the detector revisions of commits 6d53048 and 6612fa5, which were not kept (see the note on the detector revisions). The committed detector is the third revision, described in the note on the rise after a dip.

Hysteresis from a 13 um branch beside xa (gate on the divider) moved the falling threshold far below its DC value on the bench's ramp and kept PGOOD high down to 0.6 V at ff_hot.

## Cause

Each pair gate loads its divider node with about 0.2 pF (cgg of 14 fF/um at L = 4 um), against 1 pF per divider capacitor. A capacitive ladder with that shunt load divides a change of VS about 19 % short of the diodes' ratio on the compared element, and the diodes need milliseconds to restore it, so each threshold depended on how fast and from where VOUT came.

## Fix

The hysteresis is switched into the mirror (xp6 with its series switch), which leaves the divider with only the pair's gates. The divider capacitors are 30 x 30 um, and caps from VS to the two pair nodes of alpha / (1 - alpha) times the gate load restore the ratio. On the pgood_dip bench the second rise after a dip to 0.6 V differs from the first by 6 mV at tt, -8 mV at ff_hot and -22 mV at ss_cold.
