# Comparator offset bench: the decision followed the time step

The comparator offset bench (bench/comparator_offset.sp, outside CI) bisects the differential input over 16 trials from +-50 mV. Each trial clocks the latch once and reads OUT 850 ns after the edge.

## Seen
At ff_hot the bench read 1.969 mV without mismatch, where the symmetric latch has no offset. The same deck with a 0.5 ns or a 0.1 ns step read -0.001 mV (hand runs of ngspice on the deck that `signoff sim` wrote). With a fixed list of inputs in place of the bisection (1 ns step, default reltol, ff_hot, same hand runs) the decision was not monotonic between -1.5 and +2.0 mV. Over 20 seeds the worst offset at ff_hot was -5.090 mV, and the fix moved every seed by more than 0.1 mV.

## Cause
Near the offset X and Y part by very little when the latch starts to regenerate, so the error that the solver accepts at each step is enough to decide which way the latch falls. ngspice limits the step to the print step when no step limit is given, so the deck's 1 ns step set that error and the decision moved with it. The model's comparator block (model/blocks.py) uses reltol 1e-5 for the same reason.

## Fix
The deck sets reltol 1e-5 and a 10 ns step limit (`tran 1n 1.9u 0 10n`). With the tighter tolerance the decision no longer depends on the step, and the limit lets the step grow away from the clock edge, so a trial takes about 330 time points against about 1915 before. Over +-1 mV in 0.1 mV steps the decision is monotonic at ff_hot and changes between -0.1 and 0 mV (hand runs as above).

## Figures
Offsets in mV from `signoff sim signoff/rigstart.toml comparator_offset --corner CORNER` on the working tree of 7bf5e6a, schematic. The former deck ran as committed at ff_hot and as a copy of the committed deck under build/ at tt and ss_cold. The halved step (`tran 0.5n 1.9u 0 5n`) ran as a copy of the fixed deck under build/.

| Run | Corner | Former deck | Fixed deck | Fixed deck, halved step |
|---|---|---|---|---|
| nominal | ff_hot | 1.969 | -0.001 | -0.001 |
| nominal | tt | -0.022 | 0.001 | not run |
| nominal | ss_cold | 0.001 | 0.001 | not run |
| worst of 20 seeds (`--samples 20`) | ff_hot | -5.090 | -3.968 | -3.968 |
| worst of 20 seeds (`--samples 20`) | tt | -4.144 | -4.166 | not run |
| worst of 20 seeds (`--samples 20`) | ss_cold | -4.200 | -4.199 | not run |

Seed by seed at ff_hot the halved step agrees with the fixed deck within 0.002 mV. The fix moved the seeds by up to 2.20 mV at ff_hot, 0.049 mV at tt and 0.003 mV at ss_cold. The bisection ends 1.5 uV wide, so a nominal figure of +-0.001 mV is zero. A 20-seed run took 39 s at ff_hot with the fixed deck against 103 s before (wall time of `signoff sim -j 1`, ngspice prints no CPU time for this deck).
