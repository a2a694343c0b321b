# Detector revisions not kept

Two revisions of the power-good detector were made against the chatter on a heavy load's ripple (finding D13) and the low rise after a dip (finding D11) and were not kept, because each lost a locked row or the falling threshold at ss_cold that the FSM's lowest supply depends on. The third revision keeps the first cut's comparator, bias and output and is the committed detector (see the note on the rise after a dip).

| Revision | Change | Result (schematic, `signoff sim signoff/rigstart.toml BENCH --corner X`) |
|---|---|---|
| 6d53048 | hysteresis from a switched pair branch instead of the divider short, core on a filtered supply, Schmitt output | one edge each way under 210 mV of ripple at tt; at ss_cold the fall spread to 0.823 to 1.029 V over 20 seeds and chattered (7 edges, falling at 0.67 V); the rise after a dip came 41 mV high at tt |
| 6612fa5 | second gain stage, hysteresis in the mirror, 10-element divider with ratio-restoring caps | rise and hysteresis met over 20 seeds at tt and ff_hot, dip shift +6 mV at tt; at ss_cold the fall lagged to 0.787 V and one of 20 seeds gave no fall, which voids the locked mismatch rows there; 3 edges on the fall under ripple at tt |

The cause at ss_cold is the same in both: near 1 V at ss and 0 C the long pfet bias chain carries a few nA and the comparator becomes slew-limited. A bias that holds its current below 1.1 V within the 0.1 uA budget would remove that cause. The third revision leaves the bias as it was and sets the fall at ss_cold with a supply floor on the hysteresis instead.
