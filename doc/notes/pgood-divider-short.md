# PGOOD rises low after a dip

This note belongs to the detector revisions of commits 6d53048 and 6612fa5, which were not kept (see the note on the detector revisions). The committed detector is the third revision, described in the note on the rise after a dip.

In the first cut, PGOOD high shorted the top four divider elements through an hvt pfet, which emptied the four capacitors across them. When PGOOD fell, those capacitors came back at zero volts while the lower eight held VS/8 each, so the sensed drop started at the trip value and every later change of VS divided over twelve elements. The divider diodes pass picoamperes and take milliseconds to restore the ratio. A rise right after a dip therefore came well below the static rising threshold (1.10 V against 1.19 to 1.23 V at tt in a whole-circuit run).

The divider is no longer switched. The hysteresis is now switched into the pair's current mirror (see the note on divider loading), so the divider's capacitive state depends only on VS, whatever PGOOD did before. The pgood_dip bench (ramp up, dip to 0.6 V, ramp up again) prints the two rising thresholds and their difference.
