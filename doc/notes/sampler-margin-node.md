# Floating margin plate stalled the whole-circuit solver

With the margin capacitor added to divider B, the whole-circuit deck at tt took 13.7 Newton iterations a time point before PGOOD, against 2.7 without it, and a 10 us run cost 82 CPU-seconds instead of 18 (hand runs of the system deck with ngspice's `rusage all`, schematic pump). The capacitor's bottom plate DM had no path but the junctions of its two off switches while MARGIN and the clear were low, so it followed the floating hold HB below ground and the junctions' exponential held the solver near forward bias. A 1 Gohm tie to HB did not help.

DM is now tied to HB by an nfet_01v8 driven from an inverted MARGIN while MARGIN is low. The plate carries no charge then, as before, and the same 10 us run took 2.7 iterations a point again. The monitor bench made no wrong decision at tt, ss_cold and ff_hot with the tie (`signoff sim signoff/rigstart.toml monitor`, schematic).
