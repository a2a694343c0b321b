# System bench takes 7.9 Newton iterations a point after PGOOD

In the CI run of commit b0315d6 the system bench at tt took 3822 CPU-seconds for 962 us: 190,482 time points, as many a microsecond as the first cut, but 1,504,683 Newton iterations, 7.9 a point against 3.2 before PGOOD on the first cut (`rusage all` at the end of the deck). At ss_cold and ff_hot the run was stopped by the bench's 90-minute limit after about 85 CPU-minutes.

The cause is not found yet. The margin capacitor's floating plate had the same effect and was fixed (sampler-margin-node.md), so the first place to look is another node of the new blocks that floats on junctions while its switch is open, such as the detector's hysteresis node H while PGOOD is low, or a node that only the comparator's strobes move. The way to find it is the one used for the plate: 10 to 20 us runs of the deck from a point after PGOOD with one block at a time swapped for its first-cut version, comparing iterations a point.
