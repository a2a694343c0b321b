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
     - ``tap_step`` at tt prints the 0.5 % settling time of 13 to 11 and 11 to 13 stages. The other corners wait for the corner work.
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
     - The clamp sinks at least 10 uA at 1.90 V at ss_cold and at most 0.1 uA at 1.55 V at ff_hot.
     - ``clamp_iv`` (1.3 to 2.0 V) and ``clamp_taps``. Mismatch and the other corners wait for the corner work.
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
     - ``own_current`` prints the VOUT-domain current before PGOOD and after lock. ``system`` at ss_cold waits for the corner work.
   * - R8
     - The whole-circuit run of about 1.1 ms with about 1100 devices may take 20 to 60 minutes a corner.
     - major
     - A timed 50 us pilot at tt comes first, and the bench is split if it predicts more than 30 CPU-minutes.
     - The pilot's time is recorded in the datasheet.
