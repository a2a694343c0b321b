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
     - The diodes are tapered from 4 um at the input to 100 um at the top, and the model takes Isat, n and the zero-bias conductance per diode from its source-bulk voltage, fitted from a sweep up to 10.5 V at each corner.
     - ``diode`` prints Isat and n at source-bulk voltages of 0, 0.8 and 1.6 V; the model bench's fit runs in CI, and ``model_agreement`` holds the unclamped 13-stage pump at 9.7 V to -3.76 / -4.73 / -2.76 % (CI run of c348862).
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
     - ``pgood`` over 20 seeds at each corner. ``system`` at tt gives no figure unless PGOOD stays high from its rise to the end of the read window. The co-simulated cases at every corner are in the section Whole-circuit cases: PGOOD never fell after its rise, and the weak input (150 mV, 2 uA) raises PGOOD only at tt. The rows ``weak_end_pgood`` and ``strong_end_pgood`` hold it in CI, and the section PGOOD hysteresis budget sizes the hysteresis against the FSM's current step (D19).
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
     - The state clock at half rate. The calibrating current is still above the plan's 0.3 uA at ff_hot; the budget is revised here to 0.5 uA at ff_hot and 1.95 V, on the margin that the whole circuit shows: at 200 mV and 1 uA the clamp still shunts 4.0 to 5.1 uA after LOCK (``system``, CI run of 164ffbb: ``i_clamp_locked_ua`` 4.401 / 5.140 / 4.025 at tt / ss_cold / ff_hot), so the FSM's 0.44 uA is a tenth of the pump's surplus, and the lowest VOUT while calibrating is 1.565 V at ff_hot; in the weak-input case (150 mV, 2 uA, tt, ``make cases`` on 164ffbb) the VOUT blocks drew 0.233 uA while calibrating, 0.180 uA of it the FSM, and VOUT stayed at 1.098 V or more, above the highest falling threshold that the tt seeds allow (1.280 V rise less 247 mV hysteresis, 1.033 V). Those figures came from whole-circuit runs with the FSM on transistors. The co-simulated system bench now measures the FSM core's own current at each corner: 0.29 to 0.36 uA calibrating and 0.04 to 0.06 uA idle at 1.95 V, inside 0.5 and 0.1 uA, and the hysteresis covers its step at PGOOD's rise (section PGOOD hysteresis budget).
     - ``fsm_supply``: 0.268 / 0.135 / 0.439 uA calibrating and 0.049 / 0.026 / 0.097 uA locked at tt / ss_cold (0.86 V) / ff_hot (1.95 V). The system bench prints the core's measured currents at 0.9, 1.4 and 1.95 V beside the budgets, each block's locked current and the VOUT blocks' current while calibrating.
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
     - ``tests/faults/comparator_input_width.patch`` halves one comparator input device, which the model bench's block simulation and its short form ``model_monitor`` take up; ``decision_error`` must fail (caught in the CI run of c348862).
   * - D10
     - The agreement row sits where the clamp holds VOUT.
     - major
     - The model with its clamp term off is compared with the extracted pump under pump_drive's conditions, simulated by the model bench at every corner, and a row of the project's own compares them with the clamp.
     - ``model_agreement`` -3.76 / -4.73 / -2.76 % and ``model_agreement_clamp`` -0.10 / -0.15 / -0.26 % at tt / ss_cold / ff_hot (CI run of c348862).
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
     - The model's calibration search carries the comparator's worst offset of either sign with the ripple left after the filter, the smallest margin with the one and the largest with the other.
     - Model bench: wherever the search locks, 97.29 / 99.07 / 100 % or more of the best tap's at tt / ss_cold / ff_hot (``cal_ratio_locked_min_pct``, CI run of c348862). The calibration row itself is open for the points where no tap locks (section Pump model, M1).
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

Whole-circuit simulation
------------------------

The landing of the corners and the drawn pump was reviewed again, together with a trial of the FSM's gate netlist in Icarus inside ngspice (D15 to D23). Runs are ``signoff sim`` of ``signoff/rigstart.toml`` on the commits named. The pump is the extracted netlist and every other analog block the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D15
     - With the FSM's 996 kit transistors in the whole-circuit deck, flip-flops changed state 7 to 36 ns after a clock edge with no edge to cause them (a solver artefact), and each system run cost 37 to 45 CPU-minutes.
     - blocker
     - The gate netlist now carries port buffers (sky130_fd_sc_hd__buf_1 on the inputs, buf_2 on the outputs, Yosys' iopadmap). The whole-circuit benches keep the buffers on transistors from VOUT and run the core (cal_fsm_core) in Icarus through d_cosim with the kit's functional models (bench/cosim.py). The netlist on transistors stays judged by ``fsm_supply``, and ``make system-transistors`` runs the whole circuit with it at tt outside CI.
     - ``system`` at every corner gives its locked tap and LOCK time (section Whole-circuit cases). ``make system-transistors`` at tt on 8f55b06 (trapezoidal rule, 10 ns, the detector before its change for ``pgood_fall``, read again with the report of 8aa4ee7): no flip-flop output changed with no clock edge (``fsm_late_changes`` 0, slowest change 0.62 ns after its clock); the early check abandoned the 11-stage trial, so LOCK came at 602.25 us on tap 3 with VOUT 1.7567 V, where the co-simulated run tried 11 stages for a whole window and locked tap 2 at 1112.2 us with 1.7709 V. At tt the clamp holds every tap within about 1 %, so both calibrations are near ties. The run took 2991 CPU-seconds (583,058 Newton iterations, 3.4 a time point), where the co-simulated run at tt spent 883 s of analysis on a longer run (1,149,107 iterations, 4.4 a point).
   * - D16
     - An adc_bridge with an unknown band passed every clock edge as unknown.
     - blocker
     - Input bridges at 0.5 V with in_low = in_high, 10 ps delay. The dac_bridge drives 0 or 2.0 V with 0.5 ns edges and 1.0 V for an unknown.
     - The system bench writes the co-simulated outputs as VCD (eprvcd), prints ``fsm_unknown_outputs`` from PGOOD's arrival at the core on, and gives no figure unless it is 0. It is 0 in every run below. ``tests/test_boundary.py`` reads a VCD with known unknowns, before and after the release.
   * - D17
     - VOUT read right after LOCK still recovers from the calibrating current.
     - major
     - VOUT and the input power are read over whole cycles in a 20 us window that opens four slowest pump time constants (4 x 60 us, tap_step's slowest being 53.9 us at ss_cold) after LOCK. The drift against the window one time constant earlier is printed.
     - ``vout_drift_mv``: 0.75 / -1.97 / 0.00 mV at tt / ss_cold / ff_hot in the CI run of 517ab68. ss_cold still moves with the clamp's slow divider (pending ``rigstart:spec:clamp_settled``).
   * - D18
     - A wrapper that drives BYP0 from the vector's most significant bit would hold the wrong pair with all four system figures unchanged.
     - major
     - The system bench reads TAP[1:0] and BYP0 to BYP2 on the transistor side and prints ``tap_pair_faults``, the stretches in which the held pair is not the one that TAP decodes to (edges of 50 ns allowed), with no figure unless it is 0.
     - 0 in every run below. ``tests/test_boundary.py`` swaps the pairs of a known waveform and must see two faults; ``tests/test_cosim.py`` checks the wrapper's bit order against a stand-in core in Icarus.
   * - D19
     - At PGOOD's rise the FSM's clock gate opens and its current steps up; through the pump's output resistance that can take VOUT below the falling threshold before sample A.
     - major
     - The hysteresis budget below covers the current step, a trial's abort step and the ripple left after the detector's filter, against the least hysteresis over 20 seeds.
     - Section PGOOD hysteresis budget.
   * - D20
     - No row held PGOOD's falling threshold above the 0.9 V floor of the VOUT blocks.
     - minor
     - The pgood bench prints ``vfall_v``, with the row of the project's own ``pgood_fall`` (at least 0.90 V over 20 seeds at every corner).
     - ``pgood`` over 20 seeds a corner: 0.971 to 1.061 / 0.939 to 1.009 / 0.949 to 1.038 V at tt / ss_cold / ff_hot after the detector's change (design note "PGOOD falls below 0.9 V at tt and ff_hot"); before it 0.810 V least at ff_hot.
   * - D21
     - Four whole-circuit runs a corner do not fit the CPU table.
     - major
     - One system run a corner locks, reads once settled, steps the load from 1 to 5 uA, waits two time constants (the clamp takes most of the step) and reads again. The weak and strong ends of the input range run in CI only where they bind (three runs), and every case at every corner is ``make cases``.
     - Section CPU.
   * - D22
     - VOUT's ripple is larger than the plan's budget because the clamp's current passes the output diode too.
     - minor
     - The system bench prints ``vout_ripple_mv``, the peak-to-peak ripple in its read window.
     - 92.8 / 75.7 / 79.3 mV at tt / ss_cold / ff_hot at 200 mV and 1 uA in the CI run of 517ab68, inside the 125 mV of ``monitor``. At 300 mV and 5 uA the cases read 196.9 to 229.6 mV (runs on 8f55b06 and 517ab68), so ``pgood_ripple`` now uses 230 mV and ``monitor`` adds 230 mV to its 25 and 125 mV (no wrong decision at any corner, signoff sim on 8aa4ee7 with that change; pending ``monitor_decision_ff_hot``).
   * - D23
     - Gear at a 50 ns step damped the oscillator, so VOUT read low where the pump and not the clamp sets it.
     - blocker
     - The whole-circuit benches use the trapezoidal rule with a 10 ns step limit (trtol 20), from the reference below.
     - ``make step-reference`` (60 us from zero charge at 150 mV and 0.1 uA), section Step limit.
   * - T1
     - VOUT peaked at 2.20 V (ff, 0 C) and PGOOD rose at 0.98 V (ss, 70 C), as the threshold difference fell.
     - blocker
     - The clamp's pair spans two drops with a ptat density ratio. Detector open.
     - ``clamp_cold``, ``vout_1u_hot``, ``pgood_rise_hot``, ``pgood_rise_cold``.
   * - T2
     - PGOOD's thresholds were given without their 0.2 V/ms ramp. The detector lags VOUT: at ss 70 C it rises at 0.984 V on 0.05 V/ms, and at ss_cold it falls at 0.810 V on 1 V/ms.
     - major
     - Ramp named in every PGOOD row; lag stated with figures.
     - ``signoff sim`` of ``pgood`` at 0.05, 0.2 and 1 V/ms on 2e5e5d1; ``pgood_fall_fast`` and ``pgood_fall_hot`` in ``signoff/pending``.

Step limit
----------

60 us from zero charge at 150 mV and 0.1 uA with the co-simulated FSM, hand runs of ``signoff sim ... system --at tstop=6e-5`` with the step limit, method and truncation tolerance given by ``--at tmax``, ``gear`` and ``trtol``, on 9ca2a25 with the trtol option that 8f55b06 committed, and with the detector before its change for ``pgood_fall``. VOUT is cycle-averaged over 50 to 60 us. Up to twelve other simulations shared the machine, so CPU-seconds are rough.

.. list-table:: Step limit against a 2 ns reference
   :header-rows: 1

   * - Method, step limit
     - ss_cold VOUT
     - ss_cold PHA amplitude
     - ff_hot VOUT
     - ff_hot PHA amplitude
   * - trapezoidal, 2 ns (reference)
     - 1.1502 V
     - 0.1610 V
     - 1.4243 V
     - 0.2257 V
   * - trapezoidal, 1 ns
     - 1.1500 V
     - 0.1610 V
     - not run
     - not run
   * - Gear, 50 ns (the bench before)
     - 1.1012 V (-49.0 mV)
     - 0.1557 V (-3.3 %)
     - 1.4212 V (-3.1 mV)
     - 0.2246 V (-0.5 %)
   * - Gear, 10 ns
     - 1.1250 V (-25.2 mV)
     - 0.1578 V (-2.0 %)
     - 1.4239 V (-0.4 mV)
     - 0.2249 V (-0.4 %)
   * - trapezoidal, 20 ns
     - 1.1372 V (-13.0 mV)
     - 0.1591 V (-1.2 %)
     - 1.4317 V (+7.4 mV)
     - 0.2250 V (-0.3 %)
   * - trapezoidal, 10 ns (the bench)
     - 1.1485 V (-1.7 mV)
     - 0.1606 V (-0.2 %)
     - 1.4259 V (+1.6 mV)
     - 0.2255 V (-0.1 %)
   * - trapezoidal, 5 ns
     - 1.1499 V (-0.3 mV)
     - 0.1609 V (-0.1 %)
     - 1.4244 V (+0.1 mV)
     - 0.2256 V (0.0 %)

The bench's setting is within the 5 mV and 2 % bounds at both corners. A plain 1 MHz clock in place of the resolved clock edges gave the same VOUT within 10 uV over 200 us at ff_hot with 15 % less CPU, so the co-simulated benches use it (design note "System bench step limit").

Whole-circuit cases
-------------------

The system bench (200 mV, 1 uA, then 5 uA) and the case rows come from the CI run of 517ab68; the other cases are the ``make cases`` commands run by hand on 517ab68 beside that CI run. Runs on 8f55b06 with the earlier detector gave the same taps and agree within 0.01 V of VOUT and 0.3 % of share. No run had an unknown FSM output or a tap-pair fault, and PGOOD never fell after its rise in any run in which it rose. "Share" is ``cal_share_pct``, the settled locked VOUT as a share of the highest VOUT read at the end of a full settling window.

.. list-table:: Whole-circuit cases
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - 200 mV, 1 uA, then 5 uA (system, CI)
     - PGOOD 52.2 us; LOCK 1125.25 us on tap 2 (11 stages); VOUT 1.7720 V, drift 0.75 mV, ripple 92.8 mV; input 269.05 uW; share 101.14 %; after the step 1.7558 V (drift 3.57 mV)
     - PGOOD 69.4 us; LOCK 863.25 us on tap 3; VOUT 1.6439 V, drift -1.97 mV, ripple 75.7 mV; input 240.83 uW; share 97.27 %; after the step 1.6137 V (drift 4.81 mV)
     - PGOOD 51.2 us; LOCK 844.25 us on tap 3; VOUT 1.7633 V, drift 0.00 mV, ripple 79.3 mV; input 293.84 uW; share 100.50 %; after the step 1.7301 V (drift 2.67 mV)
   * - 150 mV, 2 uA (weak input, S1)
     - PGOOD 118.8 us; LOCK 942.25 us on tap 2; VOUT 1.7406 V; share 102.28 %; lowest while calibrating 1.5447 V
     - PGOOD never rose: VOUT 0.438 V at most (PHA amplitude 0.109 V in the run on 8f55b06)
     - PGOOD never rose: VOUT 1.019 V at most (PHA amplitude 0.264 V in the run on 8f55b06)
   * - 150 mV, 0.1 uA (weak end, rows at ss_cold and ff_hot in CI)
     - PGOOD 72.4 us; LOCK 1146.25 us on tap 2; VOUT 1.7615 V; share 101.82 %; lowest while calibrating 1.6751 V
     - PGOOD 116.9 us; LOCK 910.25 us on tap 3; VOUT 1.6363 V; share 97.64 %; lowest while calibrating 1.6294 V
     - PGOOD 85.5 us; LOCK 625.25 us on tap 3 (trial abandoned); VOUT 1.7301 V; share 101.67 %; lowest while calibrating 1.4377 V
   * - 300 mV, 5 uA (strong end, rows at ss_cold in CI)
     - PGOOD 44.0 us; LOCK 837.25 us on tap 3; VOUT 1.7675 V, ripple 203.1 mV; share 101.63 %; lowest while calibrating 1.6118 V
     - PGOOD 58.3 us; LOCK 852.25 us on tap 3; VOUT 1.6424 V, drift -2.07 mV, ripple 196.9 mV; share 96.93 % (missed); lowest while calibrating 1.5611 V
     - PGOOD 40.3 us; LOCK 834.25 us on tap 3; VOUT 1.7718 V, ripple 199.9 mV; share 100.19 %; lowest while calibrating 1.6199 V

At 300 mV and 5 uA at ss_cold the clamp conducts 11 to 13 uA through the whole run, and in the run on 8f55b06 VOUT fell from 1.726 V at 100 us to 1.639 V at 1.05 ms with the tap unchanged, the clamp's divider settling over milliseconds at ss_cold (D4, pending ``rigstart:spec:clamp_settled``). Sample A of 13 stages read 1.694 V and the settled VOUT of the same tap 1.642 V in the CI run, so the FSM kept 13 stages, which the 11-stage trial did not beat, and the share misses because the clamp moved (pending ``rigstart:spec:strong_end_calibration``). At 150 mV with 2 uA the pump cannot carry the load at ss_cold and ff_hot, so the weak input raises PGOOD only at tt. The specification asks for PGOOD at 200 mV and 1 uA, and for calibration wherever PGOOD rises, so this is recorded and is not a row.

The rows of the weak end (150 mV, 0.1 uA) run in CI at ss_cold, where the share is least and PGOOD rises last, and at ff_hot, where VOUT while calibrating comes closest to the falling threshold. The rows of the strong end (300 mV, 5 uA) run at ss_cold, where the share is least; VOUT while calibrating stays 0.5 V or more above the highest falling threshold at every corner there.

PGOOD hysteresis budget
-----------------------

When PGOOD rises, the FSM's clock gate opens and its current steps from the idle to the calibrating value, and VOUT falls by that step times the pump's output resistance with the pump's time constant. A trial may take VOUT a further 3.5 % below the reference before it is abandoned, and the ripple that passes the detector's input filter adds to both. Their sum must stay below the least hysteresis, or PGOOD falls before sample A and the start repeats.

The current step is taken at the highest rising threshold over 20 seeds, from the FSM core's currents that the system bench measured at each corner (``fsm_calibrating_ua_at_*`` less ``fsm_idle_ua_at_*``, interpolated between 0.9 and 1.4 V, the system runs of the section Whole-circuit cases). The output resistance is the plan's worst, 13 / (f C) at 1.6 MHz and 10 pF (0.81 Mohm; 0.68 Mohm at the 1.9 MHz that the runs show). The ripple after the detector's filter is the 90 to 107 mV of the system bench's read window divided by 2 pi f RC of the 2 us filter at 4 MHz. The thresholds are those of the detector in the design note "PGOOD falls below 0.9 V at tt and ff_hot" (pgood, 20 seeds a corner, CI run of 517ab68).

.. list-table:: Hysteresis budget at PGOOD's rise
   :header-rows: 1

   * - Item
     - tt
     - ss_cold
     - ff_hot
   * - Highest rise over 20 seeds
     - 1.308 V
     - 1.264 V
     - 1.271 V
   * - FSM current step there (calibrating less idle)
     - 0.159 uA
     - 0.149 uA
     - 0.162 uA
   * - Step times 0.81 Mohm
     - 128 mV
     - 121 mV
     - 131 mV
   * - Abort step, 3.5 % of the rise
     - 46 mV
     - 44 mV
     - 44 mV
   * - Ripple after the filter
     - 2 mV
     - 2 mV
     - 2 mV
   * - Sum
     - 176 mV
     - 167 mV
     - 177 mV
   * - Least hysteresis over 20 seeds
     - 245 mV
     - 223 mV
     - 226 mV
   * - Margin
     - 69 mV
     - 56 mV
     - 49 mV

The FSM core draws 0.29 to 0.36 uA while calibrating at 1.95 V and 0.04 to 0.06 uA idle (the three system runs), inside the plan's 0.5 and 0.1 uA, so its calibrating current is not lowered. Under a large ripple the detector's comparator rectifies it and its thresholds on a ramp move (pending ``pgood_ripple_shift``), which this budget does not hold. In the whole-circuit runs VOUT while calibrating stayed 0.37 V or more above the highest falling threshold over 20 seeds (1.438 V at 150 mV and 0.1 uA at ff_hot in the CI run of 517ab68, against 1.061 V), and PGOOD never fell after its rise.

Pump model
----------

The model's plan changed while it was built: a swing loss from the diodes' zero-bias conductance, a diode floor, the clamp solved by bisection inside the model, the time response from the Elmore delay of the RC ladder at each tap's measured frequency, and the search's detector pairs and decision error. The changed plan was reviewed by a reviewer who had only the specification and the changed plan (M1 to M8). The figures named below are from ``signoff sim`` of the model bench on 85fe18e at the three corners unless said otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - The FSM's calibrating current steps VOUT down by the 13-stage output resistance times 0.4 uA at PGOOD's rise, more than the hysteresis, so PGOOD cycles in a strip of 1 to 4 mV of VIN that a 30 mV grid can miss.
     - blocker
     - The search draws the FSM's current as measured at the corner (M6) and the kit's MIM at the corner; on 85fe18e it found such points at tt (150 mV and 2 uA, about 195 mV and 5 uA) and ff_hot (150 mV with 0.3 and 0.6 uA, 195 mV with 5 uA), and with both changes (``signoff sim`` at every corner on 206fdef's tree) only at ff_hot, 150 mV with 0.3 uA and 230 mV with 5 uA, where the model's 13-stage VOUT falls off a fold that the extracted pump does not have (design note "Pump model: the knee at ff_hot", three recorded attempts). The search now also bisects, at every load and for each detector pair, the VIN where the 13-stage VOUT in reset crosses the pair's rise (to 0.3 mV) and adds the point just above it; this found strips at tt too, within 1 mV above the crossing at 3.5 and 5 uA, where the FSM's current step, a trial's excursion to the abort step and half the ripple reach the fall.
     - Rows ``calibration`` (0 / 99.05 / 0 %) and ``model_pgood_falls`` (4 / 0 / 7, own), both open in ``signoff/pending``; model bench, ``crossing_*`` figures. Co-simulated system runs at two of the ff_hot points (150 mV with 0.3 uA, ``signoff sim`` on b17c0ef, and 230 mV with 5 uA, ``signoff sim`` on 206fdef, no load step) had no PGOOD fall and locked 13 stages at 1.723 and 1.757 V, so the model is pessimistic there.
   * - M2
     - The exponential diode fitted near 1 nA/um is optimistic where the conduction pulses reach moderate inversion at 5 uA, by an estimated 0.25 to 1 V on 13 stages.
     - major
     - None kept. The fit window and the Bessel form stay; fits at 10 and 100 nA/um and from the sweep's points were tried against the extracted pump at ff_hot and 150 mV and moved the model further from it (design note "Pump model: the knee at ff_hot").
     - Pending ``model_diode_peak``.
   * - M3
     - Agreement is judged at 9.7 V with the clamp off, far from where the search decides, while the printed errors on 9 and 7 stages at 150 mV reach -21 % and -75 % at tt.
     - major
     - The clamped agreement at 13 stages and 200 mV is a row of its own (``model_agreement_clamp``, -0.10 / -0.15 / -0.26 %). No row judges the shorter taps.
     - Pending ``model_agreement_points``.
   * - M4
     - The Elmore time constant leaves out the diodes' incremental resistance (the unclamped rise measured 135 us at tt), the search starts settled instead of from the ramp, and a tap change shares charge.
     - major
     - None yet. The system bench's whole-circuit calibration, co-simulated from zero charge, stands beside the search at the nominal point and the ends of the range. Under an ideal clock at ff_hot, 150 mV and 1 uA the extracted pump settles with a time constant of about 250 to 300 us against the search's 63 us (``make knee``).
     - Pending ``model_time_response``.
   * - M5
     - Ripple at 5 uA exceeds the hysteresis, and the search applies both thresholds to VOUT less half the ripple.
     - major
     - The detector is judged with 230 mV of ripple on a ramp (``pgood_ripple``, one edge per crossing at every corner). The shift of its thresholds under ripple is open.
     - ``pgood_ripple``; pending ``pgood_ripple_shift``.
   * - M6
     - The search takes the FSM's currents at their budgets (0.5 and 0.1 uA) instead of measured values, and each 0.1 uA moves the 13-stage VOUT by 60 mV or more.
     - major
     - The model bench measures the FSM core's current at the corner with the system bench's short run (``fsm_current``, 0.12 to 0.36 uA calibrating and 0.02 to 0.06 uA idle from 0.9 to 1.95 V) and the model draws it as a term of VOUT, with 0.15 uA for the detector, comparator and sampler.
     - Model bench, ``fsm_calibrating_ua_at_*`` and ``fsm_idle_ua_at_*``; rows ``calibration`` and ``model_pgood_falls``.
   * - M7
     - The worst of 20 seeds is about 2.2 sigma, the monitor row divides by the nominal rise, and a step must gain more than the margin and the error before it is taken.
     - minor
     - The offset in the search and in ``decision_error`` is the larger of the worst seed and the seeds' mean plus 3 sigma (``offset_3sigma_mv``, 5.5 mV at tt); ``decision_error`` then reads 0.81 / 0.84 / 0.83 %. The lowest rise is open.
     - ``decision_error``; ``tests/test_model.py``; pending ``model_offset_statistic``.
   * - M8
     - Points where PGOOD never rises must be excluded, the reference must be the best tap, and the FSM bench's table is made at tt only.
     - minor
     - Points where the 13-stage VOUT in reset stays below the pair's rising threshold are left out, and the reference is the highest settled VOUT over the four taps. ``make fsm-table`` makes a table at every corner (rtl/cal_table_CORNER.txt), the fsm bench runs all three, and the model bench compares its own points with the committed table of its corner.
     - ``tests/test_model.py``; rows ``fsm_table_unmatched`` and ``fsm_table_drift`` (own); ``fsm_bench``.

CPU
---

The CI run of 517ab68 on a fresh clone with an empty HOME, ``taskset -c 0,1 bash .ci/run`` with ``signoff run -j 2`` on this 8-core machine while six ``make cases`` runs shared the other six cores, took 66.5 minutes and 121 CPU-minutes (7206 s user, 64 s system), inside 120 minutes and 160 CPU-minutes. The system bench's figures are the transient's and the FSM current run's elapsed seconds as ngspice prints them, one core each; the rest of the table is from earlier runs, as named.

.. list-table:: CPU per bench and corner, CPU-minutes
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - system (budget 12)
     - 16.7
     - 12.6
     - 12.3
     - CI run of 517ab68 (transient 817 / 653 / 659 s, FSM current 177 / 102 / 76 s); pending ``system_cpu``
   * - weak end, 150 mV, 0.1 uA (budget 10)
     -
     - 9.5
     - 6.9
     - CI run of 517ab68
   * - strong end, 300 mV, 5 uA (budget 10)
     -
     - 11.1
     -
     - CI run of 517ab68
   * - fsm_supply
     - 2.1
     - 7.2
     - 1.5
     - its own ``cpu_s`` figure in the CI run of 517ab68 (124 / 434 / 87 s)
   * - pump_drive (signoff/pump.toml)
     - 1.6
     - 1.2
     - 1.4
     - hand runs of ``signoff sim signoff/pump.toml pump_drive`` on an earlier commit
   * - clamp_taps
     - 6.6
     - not measured
     - not measured
     - ``/usr/bin/time`` around ``signoff sim`` at tt with trtol=20 on an earlier commit
   * - pgood, 21 runs
     - 0.8
     - 0.8
     - 0.8
     - 143 s of user time for the three corners, ``signoff sim`` on 8f55b06
   * - model (budget 8)
     - 7.3
     - 7.1
     - 7.0
     - its own ``model_cpu_s`` figure (the bench and every simulator it waited for) in ``signoff sim`` at every corner on 206fdef's tree, run side by side (436 / 428 / 419 s); the FSM current run added about 1.7 CPU-minutes a corner; 7.9 / 8.0 / 7.5 in the CI run of 508c8b2
   * - model_monitor
     - 0.3
     - 0.3
     - 0.4
     - wall time of each run in the CI run of c348862 (20 / 17 / 21 s), one core each
   * - fsm_flow
     - 1.4
     -
     -
     - 83 CPU-s by ``/usr/bin/time`` on a hand run on 0040eb0; 85 s of wall time in the CI run of c348862
   * - planted faults
     - under 0.2
     -
     -
     - LVS of the pump (5 s) and the nominal pgood run at each corner

The CI run of c348862 on a fresh clone with an empty HOME, ``taskset -c 0,1 bash .ci/run``, took 79.5 minutes and 153.5 CPU-minutes (9103 s user, 106 s system), inside 120 minutes and 160 CPU-minutes. The planted faults took 106 s in all there, the comparator's fault rerunning decision_error at the three corners. In it the FSM bench ended on its simulated-time bound before the model's 44 table cases were through; commit 78fcc05 counts that bound from the last finished case. The CI run of 78fcc05 in the same way took 72.1 minutes and 140.8 CPU-minutes (8354 s user, 96 s system), exit 0: pytest 81 passed, SIGNOFF PASS for the pump, and SIGNOFF OPEN for rigstart with 30 of 32 spec items passed (calibration and model_pgood_falls open on ``signoff/pending``) and every planted fault caught (3 of 3, 77 s). No other machine load was measured beside that run.

The CI run of 508c8b2 in the same way took 86.5 minutes and 165.9 CPU-minutes (9844 s user, 112 s system), exit 0, over the 160 CPU-minutes: pytest 84 passed, SIGNOFF PASS for the pump, and SIGNOFF OPEN for rigstart (calibration and model_pgood_falls open on ``signoff/pending``, 3 of 3 planted faults caught). The model bench took 473.5 / 480.3 / 451.9 s at tt / ss_cold / ff_hot (its own ``model_cpu_s``), against 300.7 / 310.6 / 313.9 s in the CI run of 78fcc05, which the FSM current run, the MIM run and the crossing bisection account for. Unpinned simulations ran on the machine's other cores for its first 20 minutes, and its system transients read 740 / 750 / 731 s against 533 / 583 / 543 s for the same decks in the CI run of 78fcc05.
The CI run of 80b1e6a (docs and an outside-CI bench changed since 508c8b2) in the same way, with nothing else heavy on the machine, took 84.0 minutes and 162.0 CPU-minutes (9599 s user, 119 s system), exit 0, with the same verdicts; its model bench took 439.3 / 431.1 / 418.0 s and its system transients 612 / 768 / 710 s, so the CI stays over 160 CPU-minutes (pending ``ci_cpu``).

The CI run of 6112646 (the rows at 0 and 70 C added, the clamp compensated) was first started pinned to 2 cores and stopped after 48 minutes, when it had reached only the first system runs, because every simulation on the machine took two to three times its CPU of earlier runs (the system bench 1734 / 1746 / 1788 s at tt / ss_cold / ff_hot, against 612 / 768 / 710 s in the CI run of 80b1e6a). It was then run on all 8 cores: 61.2 minutes and 374.6 CPU-minutes (22284 s user, 192 s system), exit 1. pytest passed 84 tests, the pump ended SIGNOFF PASS, the three planted faults were caught, and rigstart ended SIGNOFF FAIL on the rows of ``signoff/pending`` and on fsm_supply at ss_cold, which ran past its 20-minute time-out (tt and ff_hot took 257 and 313 CPU-seconds there, against 124 and 87). The time-out is now 45 minutes. A rerun of fsm_supply at ss_cold alone (``signoff sim`` on a24fa21 after the CI, nothing else running) gave 0 failures in 816 CPU-seconds, against 434 in the CI run of 517ab68.

The CI of 21a2ffb (documents, row reasons and fsm_supply's time-out changed since 6112646) ran twice on fresh clones with an empty HOME, side by side: ``taskset -c 0,1 bash .ci/run`` took 121.0 minutes and 231.9 CPU-minutes (13762 s user, 153 s system), and ``taskset -c 2-7 bash .ci/run`` 55.5 minutes and 267.5 CPU-minutes (15860 s user, 189 s system). Both exited 0: pytest passed 84 tests, the pump ended SIGNOFF PASS, the three planted faults were caught, and rigstart ended SIGNOFF OPEN on the rows of ``signoff/pending``, with the same worst figure in every row in both runs. The system bench's transient took 930 / 843 / 1026 CPU-seconds at tt / ss_cold / ff_hot in the 2-core run. The 2-core run is over the 120 minutes and the 160 CPU-minutes (``ci_cpu``).

The co-simulated system bench misses its 12 CPU-minutes at tt, where the calibration tries three taps and runs 1.54 ms, and by a little at ss_cold and ff_hot; the strong end's case run misses its 10 by 1.1 (design note "System bench step limit", section on the cost). The whole circuit with the FSM on transistors took 2991 CPU-seconds at tt for 1.12 ms.
