# System bench solver settings: KLU pivoting and bypass

## Seen
In the CI run of commit b0315d6 the system bench at tt took 3822 CPU-seconds for 962 us: 190,482 time points and 1,504,683 Newton iterations, 7.9 a point. At ss_cold and ff_hot it was stopped by the bench's 90-minute limit.

## Cause 1: KLU's pivot tolerance
Hand runs of the CI deck from zero charge, read with `rusage` at 5 us marks (stop, rusage, resume), one thread each:

- The first 10 us took 2.7 iterations a point; from 15 us, when VOUT passed 1.3 V, 13 to 24 a point.
- The same deck without the FSM, or with the FSM alone on ideal sources, stayed at 2.8 to 3.0. Cutting any one path between the FSM and the rest (supply, clock, PGOOD, CMP, outputs, BYP) did not help, and the detector, sampler, comparator, clamp and load each left it high.
- The default solver (Sparse) on the same deck: 3.0 a point. KLU with `pivrel=0.1` (KLU's partial-pivoting tolerance; the default is 1e-3): 2.95 a point at two thirds of Sparse's time. `pivtol` did nothing.

So the refactored KLU matrix went inaccurate with the FSM's conductances beside the pump's, and Newton spent the iterations mending the solution.

## Cause 2: bypass
`bypass=1` (used since the first cut for 5 % less time) moved the result. Cycle-averaged VOUT at 100 to 110 us, tt, the same deck (runs p1, p4, q1, q3, q6, r_nobyp_t2 in /work/prof2, not committed):

| Options | Step limit | VOUT 60-70 us | VOUT 100-110 us |
|---|---|---|---|
| bypass=1 (the CI setting) | 10 ns | 1.8152 V | 1.8421 V |
| bypass=1 | 2 ns | 0.4114 V (run collapsed) | not run |
| bypass=0 | 2 ns | 1.7616 V | not run |
| bypass=0 | 10 ns | 1.7619 V | 1.7374 V |
| bypass=0 | 50 ns | 1.7619 V | 1.7375 V |
| bypass=0, trtol=20 | 50 ns | 1.7618 V | 1.7371 V |
| bypass=0, trtol=20 | 100 ns | 1.7616 V | 1.7380 V |

The finer the step, the more devices were bypassed and the further VOUT drifted. Without bypass every step setting agrees within 1 mV from 20 us on, and the input power within 0.5 %. The ngspice default is no bypass (a clamp_taps deck gave the same iterations with and without `bypass=0`), so no other bench used it.

## Fix
The system deck runs `.options klu pivrel=0.1 trtol=20` with a 50 ns step limit: at 120 us, 15,772 points and 3.6 iterations a point against 22,147 and 3.3 with a 10 ns limit and trtol 7, in half the time. The figures of every system run before this change (the CI run of b0315d6 included: VOUT 1.816 V and a drift of -42 mV after LOCK at tt) carry the bypass error.

## The same tolerance in clamp_taps
clamp_taps (default solver, no bypass) over its first 200 us at tt: the default trtol took 17,707 points; trtol=20 took 10,556 and two thirds of the time, with the cycle-averaged VOUT within 0.3 mV of the default in every 20 us window; trtol=20 with a 50 ns limit was 1.7 mV off and is not used, since the clamp_settled row reads a 1 mV move.
