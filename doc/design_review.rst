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
     - ``pgood`` over 20 seeds at each corner. ``system`` at tt gives no figure unless PGOOD stays high from its rise to the end of the read window. The weak-input case (150 mV, 2 uA) is not run yet and is listed as pending.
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
