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

## Cause 3: a corrupted tap register under the trapezoidal rule at trtol=20
With `klu pivrel=0.1 trtol=20` and the trapezoidal rule, three whole runs of ten (hand runs of the system bench and of the whole-circuit cases) went wrong in the FSM:

- ff_hot, 200 mV, 1 uA: the tap stepped correctly from 13 to 11 stages when the trial began (306.25 us), but 8 ns after the next state clock edge (308.25 us, the first early check) the tap read-back changed with no clock edge, to 7 and then 9 stages; VOUT fell to 0.87 V and PGOOD fell at 462.9 us. The FSM's supply current alternated in sign from one time step to the next (about +-100 uA at 3 ns steps) right after the event.
- ss_cold, 300 mV, 5 uA: LOCK on 7 stages after one trial, which the sequence cannot reach.
- ff_hot, 150 mV, 0.1 uA: LOCK 281.7 us after PGOOD, before two settling windows had passed.

The same alternation of the FSM's supply current appears at many clock edges of every trapezoidal run (90 runs of four or more sign changes at tt, 341 with the earlier default settings), where it did no harm. The ff_hot deck rerun with another list of saved vectors, which changes the rounding and so the trajectory, did not go wrong up to 330 us, so the event depends on where the steps fall. Trapezoidal ringing that flips a latch is the suspect; a race of the circuit is not excluded by these runs.

Gear integration (`method=gear`) has no such ringing. Over the first 120 us at tt it keeps the cycle-averaged VOUT within 2 mV of the trapezoidal 2 ns reference from 50 us on (9 mV lower at 20 to 40 us), PGOOD 1.2 us later and the input power 0.2 % higher; its damping lowers the phase peak by 4.5 %, so its start-up figures lean to the safe side. The system deck runs Gear.

## Open: FSM flops that change state between clock edges
Gear did not end the corruption: of six whole-circuit runs with Gear, three changed the FSM's state with no clock edge (tt, 200 mV, 1 uA: the 7-stage trial began 154 us into the 9-stage trial's 256 us window; ss_cold, 200 mV, 1 uA: 9 stages after an abort to 13; ff_hot, 300 mV, 5 uA: 11, then 7 and 9 stages), each about 10 ns after a state clock edge. The CI run of d305dd0 shows the same at tt (the 7-stage trial began at 741 us, 154 us into the 9-stage window) and at ss_cold (9 stages at 537 us after the abort to 13 stages at 417 us).

### What the saved flop outputs show
Runs of the ff_hot, 300 mV, 5 uA system deck with every flip-flop output of the FSM saved (the extra saves did not move the trajectory: the base deck flipped at the same instants as the run without them) show changes 7 to 9 ns after a state clock edge, inside one time step of 1.3 to 1.4 ns in which VOUT dips by 4 to 11 mV, with CLK, the state clock, PGOOD and the reset synchroniser steady at every point. In the tt, 200 mV, 1 uA run with chgtol 1e-15 (below), BYP0, BYP1 and three count bits changed together at 337.2594 us, 8.5 ns after the edge, as a clock edge would have changed them. The events looked at closely (319.26 and 371.26 us in the ff_hot deck, 337.26 us at tt) came after a state clock edge that started a comparator strobe. Every on-time change in the ff_hot runs came within 0.6 ns of its clock.

### Settings tried
ff_hot, 300 mV, 5 uA, 0 to 480 us, each run alone on one core with other runs beside it (so CPU-seconds compare only roughly; iterations are the better measure). These runs were made with plain ngspice, without the start-up file that signoff writes (`ngbehavior=hsa`, no model check), so they show what the solver does, not CI's exact trajectory. A run is "same sequence" when it made the same 989 flop changes and 46 strobes as the trtol 7 run.

| Setting (KLU pivrel=0.1, Gear, trtol 20, 50 ns, 0.5 ns points through 3 ns of each clock edge, unless named) | Late changes | Strobes | Points | Newton iterations |
|---|---|---|---|---|
| trtol 20, 0.5 ns points through 3 ns of each clock edge (the system deck) | 2 (BYP1 at 319.26 us, BYP2 at 371.26 us) | 20 | 69,135 | 261,504 |
| the same, reltol 1.0001e-3 (another trajectory) | 1 (stage_2 at 355.26 us) | 15 | 68,001 | 249,297 |
| trtol 14 | 0, same sequence | 46 | 78,837 | 297,075 |
| trtol 10 | 1 (BYP0 at 327.26 us) | 46 | 88,281 | 330,232 |
| trtol 7 | 0, same sequence | 46 | 104,204 | 384,114 |
| trtol 7, falling clock edges without the 0.5 ns points | 1 (stage_1 at 326.26 us) | 43 | 92,958 | 394,169 |
| 0.5 ns points through 15 ns of each rising edge | 0, same sequence | 46 | 119,160 | 367,451 |
| chgtol 1e-15 | 0, same sequence | 46 | 97,306 | 364,552 |
| chgtol 1e-15, both clock edges without the 0.5 ns points | 0, same sequence | 46 | 71,830 | 350,803 |
| chgtol 1e-16 | 0, same sequence | 46 | 130,278 | 462,607 |
| chgtol 1e-17 | 0, same sequence | 46 | 175,455 | 599,570 |
| points through 15 ns of rising edges (2 ns apart after 3 ns), falling edges without points | 115: the flops followed falling CLK edges | 1 | 69,711 | 284,613 |
| itl4=5 (a step needing more than 5 Newton iterations is cut), with signoff's start-up file | 1 (BYP2 at 459.26 us) | 42 | 69,185 | 263,196 |

chgtol was tried because the truncation error of a charge is judged against the larger of the charge and chgtol, and the default 1e-14 C is above the 1 to 4 fC of a logic cell's inner node. It did not hold on other decks: with chgtol 1e-15 the tt, 200 mV, 1 uA deck (0 to 900 us) changed 6 outputs late (the coherent update at 337.26 us above), the same deck without the edge points 1 (BYP2 at 681.26 us, 9.1 ns after the edge), and the ff_hot, 200 mV, 1 uA deck (0 to 800 us) 14, after which VOUT fell to 0.79 V. Rerun with signoff's start-up file (the decks of the CI run of d305dd0, `ngbehavior=hsa`), chgtol 1e-15 gave 5 late changes at tt (0 to 900 us), 1 at ss_cold (0 to 700 us) and 8 at ff_hot (0 to 800 us), and 0 in the ff_hot, 300 mV, 5 uA deck, as without it. Every setting that ended the changes in the one ff_hot trajectory cost 14 to 130 % more iterations, and none was shown to end them in general, so the system deck keeps trtol 20 with the default chgtol.

### Inside one event: a master latch that changed with its clock closed
The ff_hot, 300 mV, 5 uA deck (plain ngspice, the base settings), rerun to 330 us with the comparator's inner nodes and the inner nodes of the BYP1 flip-flop saved, repeated the event at 319.2589 us. The state clock edge at 319.2507 us strobed the comparator; its node X fell slowly from 4.5 ns on (a small input, regenerating from near balance) and dropped from 1.57 to 0.88 V in the step from 7.56 to 8.94 ns, in which VOUT fell by 7 mV. In that same step the flip-flop's master node (a_543_47#) went from 1.833 to 0.056 V and its slave from 0 to 1.73 V, while its two inner clock nodes stayed at 1.833 and 0 V, so the transmission gate into the master was off and its feedback was closed; the comparator's output CMP stayed high, so the FSM's logic had no input that changed. A master latch cannot change state with its clock closed and its input gate off, so this step is a solution of the discretised equations that the circuit cannot follow: with a 1.4 ns step the latch nodes' capacitance is negligible against their devices' conductance, both states of the latch solve the step, and Newton, perturbed by the comparator's regeneration in the same matrix, converged to the other one. The change is a solver artefact; the FSM's circuit is not its cause. What cures it at a cost the CPU budget allows is still to be found.

### Truncation-error probes on the latch nodes (not kept)
If the step were accepted because the cells' inner charges lie under chgtol, putting those nodes under the truncation-error control should end the changes at the cost of the steps in which latches really switch. Each of 50 nodes (the master and slave latch of the 22 flip-flops, the latch of the two clock gates, and the comparator's X, Y, HELD and HELDB) was copied onto 1 pF through a unity-gain voltage-controlled source, which draws nothing from the node, so the circuit was unchanged and the 1 pF charge was far above chgtol. The decks were the system bench's own (signoff sim of 164ffbb, signoff's start-up file), run by hand with the probes added; the base figures come from the same signoff sim runs. Eight to ten runs shared the 8 cores, so only iterations compare.

| Deck | Base: late changes, Newton iterations | With probes: late changes, Newton iterations |
|---|---|---|
| tt, 200 mV, 1 uA | 2 (BYP1 and BYP2 at 741.26 us), 598,308 | stopped unfinished |
| ss_cold, 200 mV, 1 uA | 2, 468,869 | 2 (BYP0 at 373.26 and 397.26 us, 11.4 and 10.5 ns after the edge), 728,446 |
| ff_hot, 200 mV, 1 uA | 1 (count_6 at 538.26 us), 533,412 | 0, 716,932 |
| ff_hot, 300 mV, 5 uA | 1 (BYP2 at 459.26 us), 451,918 | 3 (BYP2 at 781.26 us; the reset synchroniser at 299.26 us), 943,388 |
| ff_hot, 300 mV, 5 uA, plain clock edges (1 ns ramps, no 0.5 ns points) | | 7 (BYP2 at 305.26 us, 9.5 ns after the edge; the reset synchroniser at 595.75 us, on a falling edge; four changes at 67.25 and 72.25 us just before their clock crossed half of VOUT), 534,306 |

The probes cost 34 to 109 % more iterations and did not end the changes. In the ss_cold event at 373.26 us the solver's steps grew to 2.2 ns after the edge's points, and in the step from 10.59 to 12.55 ns after the edge, with VOUT falling by 2.4 mV and the state clock steady at 1.64 V, BYP0 went from 1.644 to 0.099 V with its slave's probe in place, so the step was accepted with a whole swing of a probed node. A likely reason, not checked in the solver's code: ngspice judges a charge's truncation error against the larger of abstol plus reltol times the capacitor's current in the step and reltol times its charge over the step length, so a swing in one step brings its own large tolerance, and trtol 20 multiplies it. The bench was left without probes.

### What the bench does now
The system bench saves every flip-flop output of the FSM with its clock and reset and prints `fsm_late_changes`, the number of output changes more than 5 ns after their clock's rising edge with reset released, and `fsm_slowest_change_ns`, the slowest on-time change. The project's row fsm_late_changes holds it at 0. Until the row is met, the system bench's locked tap and LOCK time are not trusted.
