# clamp_taps: VOUT still creeps at the end of the hold at ss_cold

The row of the project's own `clamp_settled` holds the 13-stage VOUT of clamp_taps to a move of 1 mV or less over the last 100 us of the hold. At ss_cold it moves 1.3 mV (CI run of d305dd0: 1.34 mV; `signoff sim signoff/rigstart.toml clamp_taps --corner ss_cold` of 164ffbb: 1.30 mV), while tt and ff_hot move 0.01 and 0.16 mV in the CI run of 164ffbb.

## What the run shows
Cycle averages of VOUT over 20 us windows of that signoff sim run (300 mV, 0.1 uA, 13 stages):

| Time | 1.0 ms | 1.5 ms | 2.0 ms | 2.5 ms | 3.0 ms | 3.5 ms |
|---|---|---|---|---|---|---|
| VOUT | 1.6485 V | 1.6356 V | 1.6328 V | 1.6351 V | 1.6400 V | 1.6462 V |
| Move over the last 100 us | -3.73 mV (at 1.1 ms) | -1.55 mV | -0.06 mV | +0.73 mV | +1.13 mV | +1.30 mV |

VOUT falls to 1.633 V at 2.0 ms and then rises again at a rate that is still growing at 3.5 ms. The 11, 9 and 7-stage windows after the hold move by the same 1.3 mV per 100 us, so the creep belongs to the clamp, not to the pump: at ss_cold the lvt diodes of the clamp's divider carry picoamperes, the MIM caps across them set the ratio during the first milliseconds (design note "Clamp divider reads low during edges"), and the ratio then walks to its DC value over several milliseconds, moving the clamp's trip point.

## Tried
A hold that goes on in 100 us spans after 3 ms until VOUT's 20 us average moves less than 0.7 mV (at most 30 spans), with the taps then forced from the control block, was run by hand at ss_cold (signoff sim of that change, not committed): the in-deck average is not aligned to whole oscillator cycles and read less than 0.7 mV at 3.8 ms, while the post-processing's cycle averages read 1.35 mV there. The form was not kept: its stopping test is not the row's measure. No run held 13 stages beyond 3.8 ms; from the rates above, still rising at 3.5 ms, the creep is not expected to end within the 6 ms bound (an estimate, not a run).

## Open
The cure is in the clamp (D4): a capacitive ratio equal to the DC ratio at ss_cold, or a divider fast enough to settle inside the hold. The row stays in signoff/pending (`rigstart:spec:clamp_settled`). The highest VOUT of the run, 1.855 V, is 95 mV below the 1.95 V limit.
