Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. Each finding below has its failing case, its severity, the fix that the design carries and the test or run that covers it. Runs named here are benches of ``signoff/rigstart.toml``. The cases of a second review of the plan (S1 to S3) were taken with the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The averaged pump is an RC ladder of 50 kohm and 10 pF a stage whose slowest time constant is 60 to 80 us, so a 64-clock window compares unsettled samples and locks at 95 % of the best tap.
     - blocker
     - The settling window is a fixed count (``SETTLE_CLOCKS``) of at least four slowest time constants, set from the tap-step bench.
     - ``tap_step`` prints the 0.5 % settling time of 13 to 11 and 11 to 13 stages, 181 us and 21 us at tt with the clamp holding VOUT (``signoff sim``, schematic), inside the 256 us window. The other corners wait for the corner work.
   * - R2
     - VOUT read 20 us after LOCK, before a restored tap has settled, reads 1.29 V instead of 1.44 to 1.50 V.
     - blocker
     - LOCK rises only after the final tap has had a full settling window. The system bench averages VOUT over whole oscillator cycles in the 20 us after LOCK and gives no figure unless PGOOD stays high from its rise to the end of that window.
     - ``system`` at tt prints ``vout_drift_mv``, the change of VOUT from the read window to 100 us later.
   * - R3
     - Without a tank the pump's 4.4 kohm load and 6 pF leave the phase amplitude below 0.14 V, and a held bypass node detunes the oscillator by 38 %.
     - blocker
     - Each phase carries 90 pF of MIM tank, and the coils are 10 uH and 40 uH.
     - ``clamp_taps`` run at 200 mV and 1.3 uA prints amplitude and frequency for each forced tap. ``osc_start`` includes the tank.
   * - R4
     - A stack of four gate-source drops moves 0.4 to 0.5 V between ss_cold and ff_hot, wider than the clamp's window.
     - blocker
     - The clamp's trip is referenced to the threshold difference of nfet_01v8 and nfet_01v8_lvt across one of 20 equal divider drops, as in the detector, and an amplifier drives the NMOS shunt. Over 20 seeds it draws at most 66 nA at 1.55 V at ff_hot and sinks at least 450 uA at 1.90 V at ss_cold.
     - ``clamp_iv`` (1.3 to 2.0 V, 20 seeds at each corner), ``clamp_loop`` (phase margin at each corner), ``clamp_edge`` (start-up from zero charge) and ``clamp_taps``.
   * - R5
     - Pump ripple at a random phase (25 mV at 1 uA, 125 mV at 5 uA) corrupts the monitor's samples and eats the detector's hysteresis, so PGOOD can fall during a trial.
     - major
     - The monitor's sense path and the detector's input are filtered. The detector's hysteresis covers a trial step, the remaining ripple and mismatch.
     - ``monitor`` with a 4 MHz sawtooth and known steps of both signs. A system run at 150 mV and 2 uA waits for the corner work.
   * - R6
     - The native diodes' bulk is at VSS, so Isat falls 13 to 270 times along the chain and a single-Isat model overestimates VOUT.
     - major
     - The diodes are tapered from 4 um at the input to 100 um at the top, and the model (not built yet) takes Isat and n per node.
     - ``diode`` prints Isat and n at source-bulk voltages of 0, 0.8 and 1.6 V.
   * - R7
     - With the FSM's clock running before PGOOD, the load before PGOOD is 1.4 to 1.5 uA and PGOOD rises late at ss_cold.
     - major
     - The FSM's clock gate is closed while PGOOD is low, and only the two synchroniser flops run.
     - ``system`` at tt prints ``i_own_before_pgood_ua``, the current into the VOUT blocks (detector, clamp, monitor and FSM) over the 10 us before PGOOD, as the pump's output current less the load and the charging of VOUT. ``fsm_supply`` prints the FSM's own current before PGOOD, while calibrating and after LOCK: 0.039, 0.317 and 0.039 uA at tt and 0.078, 0.530 and 0.077 uA at ff_hot on the 256-clock build (run by hand). The calibrating current is above the plan's 0.3 uA and ss_cold is not run yet, both listed as pending. ``system`` at ss_cold waits for the corner work.
   * - R8
     - The whole-circuit run of about 1.1 ms with about 1100 devices may take 20 to 60 minutes a corner.
     - major
     - A timed 50 us pilot at tt comes first. The start kick stops after 10 us and the bench solves with KLU. Every clock edge is resolved with 0.5 ns steps, because longer steps flip the FSM's flip-flops. The split into a start run and a run from the settled state was not made, because about 850 us of the run follow PGOOD in either case.
     - The 50 us pilot took 5.2 CPU-minutes with the first kick and 73 CPU-seconds with the 10 us kick and KLU (tt, run by hand). A 160 us run with the resolved clock edges took 368 CPU-seconds. In the whole sign-off run of commit 7206b95 the bench took about 59 CPU-minutes at tt, where the calibration tried three taps and locked 1376 us after the step, and about 36 at ss_cold and ff_hot, so it misses the 30-minute budget. Its minutes are raised to 90.
   * - S1
     - A trial step lowers VOUT by about 0.18 V while the FSM draws its calibrating current. Where VOUT settles close to the rising threshold, PGOOD can fall, reset the FSM and start trial, brown-out and retrial again.
     - major
     - The detector's hysteresis is 219 mV or more over 20 seeds at every corner, and at 200 mV and 1 uA the clamp holds VOUT near 1.7 V, about 0.8 V above the falling threshold.
     - ``pgood`` over 20 seeds at each corner. ``system`` at tt gives no figure unless PGOOD stays high from its rise to the end of the read window. The weak-input case (150 mV, 2 uA) at every corner is in the section Whole-circuit cases: PGOOD rose only at tt and stayed high to the end of the run, where LOCK came too early after a late FSM change (pending ``pgood_cycling``).
   * - S2
     - The FSM must calibrate at every VOUT at which PGOOD is still high, which at ss and 0 C is 0.9 V and below, with a 1 MHz clock.
     - major
     - PGOOD falls at 0.914 to 0.932 V at ss_cold over 20 seeds (``pgood``). An 8-clock build of the FSM calibrated correctly at ss_cold at 0.9 and 0.85 V and lost its sequence at 0.8 V, so the margin is at least 64 mV.
     - ``fsm_supply`` at ss_cold with its low-VOUT sweep. The run of the 256-clock build is listed as pending.
   * - S3
     - If RST clears the divider while the selected SMP switch is open, the hold capacitor keeps the previous sample and the comparison uses stale charge.
     - major
     - The sampler clears a hold only while RST and its own select are both high, and the FSM raises SMPA (or SMPB) with RST for the two clear clocks and keeps it high for four clocks after RST falls.
     - ``monitor`` drives this order with 25 mV and 125 mV of 4 MHz ripple and known steps of both signs, and made no wrong decision at tt.

First cut
---------

The first cut was reviewed as a netlist, its CI was rerun on fresh clones, and whole-circuit and block cases outside the project's benches were simulated against it (D1 to D14). The changed calibration sequence that answers D1, D11 and D12 was then given to one reviewer who had only the specification and the changed plan (C1 to C6). Runs are ``signoff sim`` of ``signoff/rigstart.toml`` unless another configuration is named. The pump is the extracted netlist in every bench that holds it, and every other block is the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - At ss and 0 C the gated clock rises 170 ns late at 0.8 V and the hvt flip-flops launch late, so the FSM loses its sequence below about 0.85 V while PGOOD stays high down to 0.914 V.
     - blocker
     - The state runs on every second CLK edge from a second clock gate, so a launch a whole CLK period late still meets setup (doc/notes/fsm-design.md). The detector is the first cut, whose falling threshold at ss_cold is 0.914 to 0.932 V over 20 seeds.
     - ``fsm_supply`` compares the transistor netlist (SETTLE_CLOCKS = 4) with the RTL on every state clock: failures = 0 at tt (1.5 V), ss_cold (0.86 V) and ff_hot (1.95 V), 91, 218 and 85 CPU-seconds, with the row ``fsm_supply`` of the project's own. The 256-clock netlist's hand run at ss_cold and 0.86 V did not finish (pending ``fsm_supply_256``).
   * - D2
     - The system bench took 59 CPU-minutes at tt and was killed by its own 3000 s wall limit on a slower machine.
     - blocker
     - Every wall-clock limit is gone from benches and scripts (system, osc_start, fsm_reset, run_bench, the FSM tests and the sizing script). Profile and result in the section on the system bench's CPU below.
     - The system runs at tt, ss_cold and ff_hot, with ``rusage all`` at the end of the deck.
   * - D3
     - clamp_taps read its row 300 us after start, before the clamp's divider settled.
     - major
     - 13 stages are held 3.5 ms from zero charge, then 11, 9 and 7 stages for 300 us each from that state. ``vout_max_v`` is the highest VOUT of the whole run, and ``drift_13_mv`` (the move of the cycle average over the last 100 us of the hold) has a row of the project's own, ``clamp_settled`` (within 1 mV). The clamp's capacitive ratio is not yet matched to its DC ratio.
     - ``clamp_taps``: ``vout_max_v`` 1.9218 / 1.8552 / 1.9139 V at tt / ss_cold / ff_hot, ``drift_13_mv`` 0.02 / 1.34 / 0.01. ss_cold still creeps up by 1.3 to 1.5 mV in 100 us on every tap (pending ``rigstart:spec:clamp_settled``), 95 mV below the limit at its peak.
   * - D4
     - The per-tap values of clamp_taps were single samples of a 225 mV ripple.
     - minor
     - Cycle averages over the last 20 us of each tap.
     - ``clamp_taps`` prints ``vout_13_v`` to ``vout_7_v`` (1.7807, 1.7794, 1.7791, 1.7782 V at tt).
   * - D5
     - The FSM drew 0.53 uA while calibrating at ff_hot against the plan's 0.3 uA.
     - minor
     - The state clock at half rate. The calibrating current is still above the plan's 0.3 uA at ff_hot; the budget is revised here to 0.5 uA at ff_hot and 1.95 V, on the margin that the whole circuit shows: at 200 mV and 1 uA the clamp still shunts 4.0 to 5.1 uA after LOCK (``system``, CI run of 164ffbb: ``i_clamp_locked_ua`` 4.401 / 5.140 / 4.025 at tt / ss_cold / ff_hot), so the FSM's 0.44 uA is a tenth of the pump's surplus, and the lowest VOUT while calibrating is 1.565 V at ff_hot; in the weak-input case (150 mV, 2 uA, tt, ``make cases`` on 164ffbb) the VOUT blocks drew 0.233 uA while calibrating, 0.180 uA of it the FSM, and VOUT stayed at 1.098 V or more, above the highest falling threshold that the tt seeds allow (1.280 V rise less 247 mV hysteresis, 1.033 V). That case's calibration is not trusted (a late FSM change made LOCK come early), and the 128-clock netlist was not run to the end at ff_hot, so the row stays pending.
     - ``fsm_supply``: 0.268 / 0.135 / 0.439 uA calibrating and 0.049 / 0.026 / 0.097 uA locked at tt / ss_cold (0.86 V) / ff_hot (1.95 V). The system bench prints each block's locked current and the VOUT blocks' current while calibrating (figures below). Pending ``fsm_cal_current``.
   * - D6
     - A kind analog row cannot pass while its bench holds cells without layout.
     - blocker
     - ``signoff/pump.toml`` lists the pump alone. ``pump_drive`` brings the oscillator and the coils in through its own includes as schematics.
     - ``signoff run signoff/pump.toml``: SIGNOFF PASS with ``pump_vout`` 9.727 / 8.978 / 9.701 V (no clamp in this bench), DRC clean in Magic and KLayout, LVS matched (34 devices, 8 ports).
   * - D7
     - The system bench probed the output diode by its schematic name, which extraction does not keep.
     - blocker
     - The bench places the top level flat and puts a zero-volt probe in every block's VOUT pin, so the currents come from names that survive extraction. A missing probe leaves the waveform file short, and the reader rejects it.
     - ``system`` with the extracted pump at tt, ss_cold and ff_hot.
   * - D8
     - The written CPU budgets left almost nothing for the other benches and the fault reruns.
     - major
     - The per-bench CPU table below.
     - The whole ``signoff run`` of CI.
   * - D9
     - A circuit fault in the pump cannot move a model figure once the pump is drawn.
     - major
     - The model-moving circuit fault comes with the model, in a block that stays a schematic.
     - Not built (pending ``fault_circuit_model``).
   * - D10
     - The agreement row sits where the clamp holds VOUT.
     - major
     - The model will be compared under pump_drive's conditions, without clamp.
     - Not built (pending ``model``).
   * - D11
     - A trial to a tap that cannot hold VOUT pulled PGOOD low during calibration, and PGOOD rose again 90 mV below its static threshold.
     - blocker
     - The FSM checks a trial every 4 us against the reference less a step of 2.8 to 3.5 % and restores the reference tap at once when it falls below (doc/notes/fsm-design.md). The detector's divider is no longer switched: its hysteresis is a pair branch that PGOOD switches in, the pair's gate load is compensated by caps from VS, and a supply floor removes the hysteresis near 0.95 V at ss_cold (doc/notes/pgood-dip-rise.md). Two earlier revisions were not kept (doc/notes/pgood-revisions.md).
     - ``rtl/tb_cal_fsm.sv`` (two fast-falling trials), ``monitor`` (early checks on both sides of the step), the whole-circuit cases of ``make cases`` (below). ``pgood_dip`` with a row of the project's own (within 10 mV): -5.6 / -1.3 / -2.6 mV at tt / ss_cold / ff_hot, against -69.4 / -296.9 / -1.4 mV on the first cut. ``pgood`` over 20 seeds: falling threshold 0.922 to 0.963 V at ss_cold.
   * - D12
     - Where the clamp holds VOUT on several taps the calibration may lock the shortest pump.
     - major
     - A trial is accepted only when it beats the reference by 1.2 to 1.35 %, set by a switched capacitor on divider B, above the comparator's worst offset over 20 seeds (5.1 mV at ff_hot) and the ripple left after the filter (1.2 mV at 125 mV).
     - ``monitor``: no wrong decision at tt, ss_cold and ff_hot; ``rtl/tb_cal_fsm.sv`` (four-way tie keeps 13 stages). At ff_rc_high the monitor made 3 wrong decisions (doc/crossings.rst, pending ``monitor_ff_rc_high``).
   * - D13
     - PGOOD chattered on its rise with a heavy load's ripple.
     - major
     - A 3 x 3 um cap from PGOOD to the comparator's output node kicks it past the inverter's threshold at each edge, and the hysteresis branch acts within a gate delay (doc/notes/pgood-dip-rise.md).
     - ``pgood_ripple`` with a row of the project's own (edges at most 1): 1 edge per crossing at tt, ss_cold and ff_hot, against 15 and 17 on the rise at tt and ff_hot on the first cut. Under the ripple PGOOD rises at a ramp level of 0.983 V at tt (pending ``pgood_ripple_shift``).
   * - D14
     - The ideal load current put VOUT below ground at the operating point.
     - minor
     - The benches load VOUT through a sink that draws only above a few tens of millivolts (bench/load.inc).
     - ``system`` prints ``vout_start_v`` and ``vout_lowest_v``.
   * - C1
     - The acceptance threshold, with a 3 sigma offset of the rejecting sign and the hold's droop at a 1.0 V reference, reaches 2.7 to 3.5 %, so a tap 3.2 % better is rejected and the lock misses the 97 % row.
     - major
     - To be set with the model's calibration search, which carries the offset of either sign (an auto-zeroed final compare, or a margin sized at the lowest calibration VOUT).
     - Not built (pending ``margin_calibration``).
   * - C2
     - The early checks strobe the comparator through the trial but not through the reference window, and their charge (about 15 nA) lowers the trial's VOUT by about 0.7 % through the pump's output resistance.
     - major
     - Strobe at the same rate through the reference window and sample A, and ignore those results.
     - Not made (pending ``strobe_load``).
   * - C3
     - The 256 us window is 3.2 time constants of an 80 us pump, not four.
     - minor
     - The slowest time constant measured by ``tap_step`` is 53.9 us at ss_cold (extracted pump), so the window holds 4.75 of them. The window is kept.
     - ``tap_step`` at tt, ss_cold and ff_hot (doc/crossings.rst). 0.9 % of a 13 to 11 step is left when the window closes at ss_cold (pending ``settle_window_margin``).
   * - C4
     - The abort bound leaves out the fall after the restore, so the limiting slope is about 10 mV/us, not 20.
     - minor
     - The bound is to be taken from a whole-circuit run's minimum after the restore.
     - The whole-circuit cases below print ``vout_calibrating_lowest_v``.
   * - C5
     - The longest calibration (two accepts and a rejection) is 1355 CLK, not the 1099 quoted.
     - minor
     - The system bench's minutes are set on the longest run, and each case's locked tap and lock time are recorded.
     - ``system`` prints ``t_lock_us`` and ``tap``.
   * - C6
     - The divider ratios came from DC runs at 1.5 V, not from a transient of the real sequence over the VOUT range.
     - minor
     - A transient measurement of both ratios over 1.0 to 1.95 V with seeds.
     - Not made (pending ``ratio_transient``).

Whole-circuit cases
-------------------

``make cases`` on 164ffbb (the system bench with its present settings: KLU pivrel=0.1, Gear, trtol=20, 50 ns, no bypass), every case at tt, ss_cold and ff_hot, run by ``signoff sim`` with twelve simulations sharing six cores of this machine. Every figure is from the schematic with the extracted pump. A case that reached PGOOD changed one or two FSM outputs with no clock edge (``fsm_late_changes``, the solver artefact of the design note "System bench solver settings"), so no locked tap or LOCK time below is trusted; the load-step runs at 200 mV and 1 uA followed the system bench's CI trajectories to LOCK (the same numbers of late changes, taps and LOCK times as the CI run of 164ffbb).

.. list-table:: Whole-circuit cases, make cases on 164ffbb
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - 150 mV, 2 uA (weak input, S1)
     - PGOOD at 388.7 us (VOUT 1.22 V); one late change (stage_2 at 750.29 us, 35.7 ns after its clock); LOCK 377.6 us after PGOOD, before two settling windows, so the bench gave no figure; VOUT 1.593 V at the end (896 us)
     - PGOOD never rose: the oscillator swung PHA only 0.04 to 0.25 V with the pump as load and VOUT stayed at 0.144 V
     - PGOOD never rose: VOUT settled at 0.773 V
   * - 150 mV, 0.1 uA (low end, light load)
     - PGOOD at 68.4 us; one late change (stage_2 at 518.26 us, 8.7 ns); LOCK 457.8 us after PGOOD, before two settling windows, no figure
     - PGOOD at 162.5 us; one late change (BYP1 at 592.26 us, 11.8 ns); LOCK at 956.25 us on tap 2, VOUT 1.647 V, lowest VOUT while calibrating 1.617 V
     - PGOOD never rose: VOUT settled at 1.173 V (1.279 V at its highest), below the rising threshold
   * - 300 mV, 5 uA (top end, heavy load)
     - PGOOD at 31.1 us; one late change (BYP2 at 500.26 us, 7.1 ns); LOCK at 824.25 us on tap 1, VOUT 1.755 V, lowest while calibrating 1.595 V
     - PGOOD at 39.4 us; one late change (SMPB at 353.26 us, 10.9 ns); LOCK at 833.25 us on tap 3, VOUT 1.651 V, lowest while calibrating 1.537 V
     - PGOOD at 29.6 us; one late change (BYP2 at 459.26 us, 8.0 ns); LOCK at 721.25 us on tap 1, VOUT 1.761 V, lowest while calibrating 1.400 V
   * - 200 mV, 1 uA, then a step to 5 uA 130 us after LOCK (300 us run after it)
     - LOCK at 1113.25 us on tap 1 (two late changes); after the step VOUT 1.736 V, lowest 1.620 V
     - LOCK at 845.25 us on tap 2 (two late changes); after the step VOUT 1.616 V, lowest 1.517 V
     - LOCK at 962.25 us on tap 3 (one late change); after the step VOUT 1.700 V, lowest 1.588 V

PGOOD stayed high from its rise to the end of every run in which it rose (read from each run's saved waveform, including the two tt runs that stopped on an early LOCK), so no case cycled. At 150 mV PGOOD rose only at tt, and at ss_cold with 0.1 uA: at ss_cold with 2 uA the oscillator barely swings with the pump as its load, although the oscillator alone starts at 129.4 mV there (``osc_start``), and at ff_hot VOUT settles below the rising threshold at both loads. The specification asks for PGOOD from its 200 mV, 1 uA point, not at 150 mV, so these are recorded, not rows. The cases stay in signoff/pending (``pgood_cycling``, ``calibration_cases``) until the late FSM changes are cured and the taps can be trusted.

System bench CPU
----------------

The profile comes from hand runs of the system deck with ngspice's ``rusage all`` at tt, one thread each, with other simulations beside them, so CPU-seconds are only comparable within a pair run together. On the first-cut netlist, 100 us from zero charge (PGOOD at 39.7 us) took 18,334 time points (183 a microsecond), 59,021 Newton iterations (3.2 a point) and 134 CPU-seconds of analysis, 70 % of it in device evaluation and 15 % in factoring, after 16 s of netlist expansion. The same run without the FSM took 17,888 points and 17 CPU-seconds, so the FSM's 996 transistors, evaluated at every point, cost 87 % of the time, while the points are set by the oscillator and the pump. A plain clock without the resolved edges took 25 % fewer points and 19 % fewer iterations. ``bypass=1`` cut the device evaluation by 11 %, but it moved the results and is no longer used (below). The one change that mattered came from the sampler: the margin capacitor's floating plate had raised the whole circuit to 13.7 iterations a point, five times the first cut's cost (doc/notes/sampler-margin-node.md).

Whole runs: the first-cut netlist with the probes and the bench load was stopped at 72 CPU-minutes at tt before LOCK. In the CI run of commit b0315d6 the tt run took 3822 CPU-seconds (64 CPU-minutes) for 962 us: 190,482 time points and 1,504,683 Newton iterations, 7.9 a point.

Cause and change (design note "System bench solver settings"): the 7.9 iterations came from KLU's default pivot tolerance, not from a node of the circuit; ``pivrel=0.1`` brings them back to 3.3. ``bypass=1`` made the results wrong (VOUT 50 to 100 mV high within 110 us, and a collapse to 0.4 V with a 2 ns step) and is dropped. ``trtol=20`` with a 50 ns step limit takes 30 % fewer points and agrees with a 2 ns step within 1 mV. With the trapezoidal rule the FSM's supply current rang after clock edges, and the deck now uses Gear integration, which keeps VOUT within 2 mV of the trapezoidal reference from 50 us on. Hand runs with these settings, seven simulations beside each: 42 CPU-minutes at tt (LOCK at 1113 us, two winning trials), 34 at ss_cold and 32 at ff_hot (deck of the ff_hot run with Gear in place of the trapezoidal rule). The CI run of d305dd0 took 32 / 25 / 30 CPU-minutes at tt / ss_cold / ff_hot, so the budget of 30 CPU-minutes a corner is still missed at tt (pending ``system_cpu``). The CI run of 05376c4, pinned to 2 cores of this machine with other simulations on the other six, took 35.4 / 27.6 / 30.4 CPU-minutes for the same trajectories, and the whole run 71 minutes and 138 CPU-minutes. In these runs FSM flops also changed state between clock edges, so the tap and LOCK times of the system bench are not trusted yet. Hand runs with every FSM flip-flop output saved (design note "System bench solver settings", section on flops that change state between clock edges) put the changes 7 to 9 ns after a state clock edge that strobed the comparator, inside one step of 1.3 to 1.4 ns; trtol 7 or 14, 0.5 ns points through 15 ns of each rising clock edge and chgtol 1e-15 to 1e-17 ended them in the ff_hot, 300 mV, 5 uA deck at 14 to 130 % more Newton iterations, trtol 10 did not, and chgtol 1e-15 did not in the tt and ff_hot decks at 200 mV and 1 uA. A rerun with the inner nodes of the BYP1 flip-flop saved showed its master latch changing state in one step while its inner clock nodes held it closed, which the circuit cannot do, so the changes are a solver artefact. The deck keeps its settings; the bench now prints ``fsm_late_changes`` (outputs changing more than 5 ns after their clock with reset released) and the row of the project's own ``fsm_late_changes`` holds it at 0 (pending while it is missed). Truncation-error probes (a unity-gain copy of each of the 50 latch nodes of the FSM and the comparator onto 1 pF, which loads nothing) were tried on the system decks of 164ffbb by hand: they cost 34 to 109 % more Newton iterations and left 2 late changes at ss_cold and 3 at ff_hot, 300 mV, 5 uA (0 at ff_hot, 200 mV), so they were not kept.

.. list-table:: CPU per bench and corner, CPU-minutes
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - fsm_supply
     - 1.5
     - 3.6
     - 1.4
     - its own ``cpu_s`` figure
   * - pump_drive (signoff/pump.toml)
     - 1.6
     - 1.2
     - 1.4
     - hand runs of ``signoff sim signoff/pump.toml pump_drive``
   * - clamp_taps
     - 6.6
     - not measured
     - not measured
     - ``/usr/bin/time`` around ``signoff sim`` at tt with trtol=20, one core
   * - pgood, 21 runs
     - 0.6
     - 0.6
     - 0.8
     - ``/usr/bin/time`` around ``signoff sim`` on an earlier revision of the detector
   * - pgood_ripple
     - 2.4
     - not measured
     - not measured
     - one run at tt
   * - system
     - 35.4
     - 27.6
     - 30.4
     - ``rusage all`` of the CI run of 05376c4, pinned to 2 cores with other simulations on the other six (KLU pivrel=0.1, Gear, trtol=20, 50 ns; the CI run of d305dd0 on 8 cores took 32 / 25 / 30, and the CI run of b0315d6 took 64 at tt with the old settings)
   * - planted faults
     - under 0.2
     -
     -
     - LVS of the pump (5 s) and the nominal pgood run at each corner
