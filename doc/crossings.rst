Corner crossings
================

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, in addition to the corners that CI runs (tt, ss_cold and ff_hot). The crossings are defined in ``bench/crossing.toml``, which includes ``signoff/rigstart.toml``. ff_hot_low is ff at 70 C with VIN at 100 mV, R and C low and the VOUT-supplied blocks at 0.9 V. ss_rc_low is ss at 0 C with R and C low, and ff_rc_high is ff at 70 C with R and C high, both at 200 mV. The new runs were made at commit 9256706 with ``signoff sim`` on one core each, no mismatch (``--samples 0``) and an output folder outside the repository. The pump is the extracted netlist (Magic) in ``osc_start`` and ``tap_step``, and every other block is the schematic. Rows marked as earlier runs reuse figures that were made before these runs on ``signoff/rigstart.toml`` and were not repeated. A verdict holds a figure against the specification's row or the plan's budget where one applies, and otherwise says whether the block works. The pump's slowest time constant is the longer ``tap_step`` settling time (0.5 % of the step) divided by ln(200). The FSM's settling window is ``SETTLE_CLOCKS`` = 128 state clocks, which is 256 us.

.. list-table::
   :header-rows: 1
   :widths: 12 10 33 25 20

   * - Bench
     - Corner
     - Figure
     - Verdict
     - Command
   * - osc_start
     - ss_cold
     - ``vin_start_mv`` = 129.4 (extracted pump)
     - Meets the row of at most 150 mV.
     - ``signoff sim bench/crossing.toml osc_start --corner ss_cold --samples 0``
   * - osc_start
     - ff_hot_low
     - ``vin_start_mv`` = 74.8 (extracted pump)
     - Meets the row of at most 150 mV. The oscillator starts at this corner's 100 mV.
     - ``signoff sim bench/crossing.toml osc_start --corner ff_hot_low --samples 0``
   * - osc_start
     - ss_rc_low
     - ``vin_start_mv`` = 116.8 (extracted pump)
     - Meets the row of at most 150 mV.
     - ``signoff sim bench/crossing.toml osc_start --corner ss_rc_low --samples 0``
   * - osc_start
     - ff_rc_high
     - ``vin_start_mv`` = 86.7 (extracted pump)
     - Meets the row of at most 150 mV.
     - ``signoff sim bench/crossing.toml osc_start --corner ff_rc_high --samples 0``
   * - diode
     - ss_cold
     - ``isat_vsb0_na_per_um`` = 69.17, ``isat_vsb08_na_per_um`` = 1.123, ``isat_vsb16_na_per_um`` = 0.0246, ``n_vsb0`` = 1.87, ``n_vsb16`` = 1.117 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml diode --corner ss_cold --samples 0``
   * - diode
     - ss_rc_low
     - Same as ss_cold (schematic). The bench holds no kit resistor or capacitor.
     - Works.
     - ``signoff sim bench/crossing.toml diode --corner ss_rc_low --samples 0``
   * - diode
     - ff_hot
     - ``isat_vsb0_na_per_um`` = 953.9, ``isat_vsb08_na_per_um`` = 71.62, ``isat_vsb16_na_per_um`` = 4.792, ``n_vsb0`` = 2.720, ``n_vsb16`` = 1.295 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml diode --corner ff_hot --samples 0``
   * - diode
     - ff_hot_low
     - Same as ff_hot (schematic).
     - Works.
     - ``signoff sim bench/crossing.toml diode --corner ff_hot_low --samples 0``
   * - diode
     - ff_rc_high
     - Same as ff_hot (schematic).
     - Works.
     - ``signoff sim bench/crossing.toml diode --corner ff_rc_high --samples 0``
   * - clamp_iv
     - ss_cold
     - ``i_155_na`` = 31.0, ``i_160_na`` = 35.0, ``i_190_ua`` = 713, ``v_1u_v`` = 1.704, ``v_10u_v`` = 1.734, ``i_vout_na`` = 2.26 at 0.9 V (schematic)
     - Meets the budget of at most 0.1 uA at 1.55 V and at least 10 uA at 1.90 V.
     - ``signoff sim bench/crossing.toml clamp_iv --corner ss_cold --samples 0``
   * - clamp_iv
     - ss_rc_low
     - Same as ss_cold (schematic). The sweep is DC and the clamp holds no kit resistor.
     - Meets the budget.
     - ``signoff sim bench/crossing.toml clamp_iv --corner ss_rc_low --samples 0``
   * - clamp_iv
     - ff_hot
     - ``i_155_na`` = 59.6, ``i_160_na`` = 67.8, ``i_190_ua`` = 279, ``v_1u_v`` = 1.738, ``v_10u_v`` = 1.779, ``i_vout_na`` = 501750 at 1.95 V (schematic)
     - Meets the budget.
     - ``signoff sim bench/crossing.toml clamp_iv --corner ff_hot --samples 0``
   * - clamp_iv
     - ff_hot_low
     - Same as ff_hot, except ``i_vout_na`` = 11.0 at 0.9 V (schematic)
     - Meets the budget.
     - ``signoff sim bench/crossing.toml clamp_iv --corner ff_hot_low --samples 0``
   * - clamp_iv
     - ff_rc_high
     - Same as ff_hot (schematic).
     - Meets the budget.
     - ``signoff sim bench/crossing.toml clamp_iv --corner ff_rc_high --samples 0``
   * - clamp_edge
     - ss_cold
     - ``step_max_v`` = 1.728, ``step_10us_v`` = 1.604, ``step_end_v`` = 1.724, ``ramp_max_v`` = 1.729, ``ramp_40us_v`` = 1.579, ``ramp_end_v`` = 1.727 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ss_cold --samples 0``
   * - clamp_edge
     - ss_rc_low
     - ``step_max_v`` = 1.832, ``step_10us_v`` = 1.642, ``step_end_v`` = 1.826, ``ramp_max_v`` = 1.832, ``ramp_40us_v`` = 1.617, ``ramp_end_v`` = 1.829 (schematic)
     - Works, but holds VOUT 0.10 V higher than at ss_cold and 0.12 V below 1.95 V. During edges the trip is set by the divider's MIM caps against the pair's gate capacitance, and a shift with the caps low fits that. It was not traced further.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ss_rc_low --samples 0``
   * - clamp_edge
     - ff_hot
     - ``step_max_v`` = 1.762, ``step_10us_v`` = 1.690, ``step_end_v`` = 1.762, ``ramp_max_v`` = 1.760, ``ramp_40us_v`` = 1.643, ``ramp_end_v`` = 1.760 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ff_hot --samples 0``
   * - clamp_edge
     - ff_hot_low
     - Same as ff_hot (schematic).
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ff_hot_low --samples 0``
   * - clamp_edge
     - ff_rc_high
     - ``step_max_v`` = 1.755, ``step_10us_v`` = 1.645, ``step_end_v`` = 1.755, ``ramp_max_v`` = 1.748, ``ramp_40us_v`` = 1.596, ``ramp_end_v`` = 1.748 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ff_rc_high --samples 0``
   * - pgood
     - ss_cold
     - ``vrise_v`` = 1.213, ``hyst_mv`` = 290.9, ``iq_ua`` = 0.028 (schematic)
     - Meets the rise of 1.0 to 1.35 V and the hysteresis of at least 50 mV.
     - ``signoff sim bench/crossing.toml pgood --corner ss_cold --samples 0``
   * - pgood
     - ff_hot_low
     - ``vrise_v`` = 1.190, ``hyst_mv`` = 368.3, ``iq_ua`` = 0.072 (schematic)
     - Meets both rows.
     - ``signoff sim bench/crossing.toml pgood --corner ff_hot_low --samples 0``
   * - pgood
     - ss_rc_low
     - ``vrise_v`` = 1.191, ``hyst_mv`` = 267.6, ``iq_ua`` = 0.028 (schematic)
     - Meets both rows.
     - ``signoff sim bench/crossing.toml pgood --corner ss_rc_low --samples 0``
   * - pgood
     - ff_rc_high
     - ``vrise_v`` = 1.190, ``hyst_mv`` = 368.2, ``iq_ua`` = 0.072 (schematic)
     - Meets both rows.
     - ``signoff sim bench/crossing.toml pgood --corner ff_rc_high --samples 0``
   * - monitor
     - ss_cold
     - ``wrong_decisions`` = 0 (schematic, earlier run)
     - Meets the row of 0.
     - earlier ``signoff sim signoff/rigstart.toml monitor`` run
   * - monitor
     - ff_hot
     - ``wrong_decisions`` = 0 (schematic, earlier run)
     - Meets the row of 0.
     - earlier ``signoff sim signoff/rigstart.toml monitor`` run
   * - monitor
     - ff_hot_low
     - ``wrong_decisions`` = 0, ``droop_mv`` = 0.201, ``ripple_mv`` = 1.54, ``decision_ns`` = 37.5 (schematic)
     - Meets the row of 0.
     - ``signoff sim bench/crossing.toml monitor --corner ff_hot_low --samples 0``
   * - monitor
     - ss_rc_low
     - ``wrong_decisions`` = 0, ``droop_mv`` = 0.092, ``ripple_mv`` = 1.03, ``decision_ns`` = 78.1 (schematic)
     - Meets the row of 0.
     - ``signoff sim bench/crossing.toml monitor --corner ss_rc_low --samples 0``
   * - monitor
     - ff_rc_high
     - ``wrong_decisions`` = 3, ``droop_mv`` = 0.101, ``ripple_mv`` = 1.15, ``decision_ns`` = 66010 (schematic)
     - Misses the row of 0. Sample A is taken before the sense filter has recovered from the divider's charge, so the acceptance margin is lost at 125 mV of ripple (see the note "Sample A taken on an unsettled sense filter"). ``decision_ns`` follows a wrong decision and is no delay.
     - ``signoff sim bench/crossing.toml monitor --corner ff_rc_high --samples 0``
   * - comparator_offset
     - tt
     - ``offset_mv`` = -4.1 to 2.4 over 20 seeds (schematic, earlier run)
     - Meets the budget of 10 mV.
     - earlier ``signoff sim signoff/rigstart.toml comparator_offset`` run, 20 seeds
   * - comparator_offset
     - ss_cold
     - ``offset_mv`` = -4.2 to 2.5 over 20 seeds (schematic, earlier run)
     - Meets the budget of 10 mV.
     - earlier ``signoff sim signoff/rigstart.toml comparator_offset`` run, 20 seeds
   * - comparator_offset
     - ff_hot
     - ``offset_mv`` = -5.1 to 2.2 over 20 seeds (schematic, earlier run)
     - Meets the budget of 10 mV.
     - earlier ``signoff sim signoff/rigstart.toml comparator_offset`` run, 20 seeds
   * - comparator_offset
     - ff_hot_low
     - ``offset_mv`` = 0.0008, no mismatch (schematic)
     - Meets the budget of 10 mV. The figure is the systematic offset only.
     - ``signoff sim bench/crossing.toml comparator_offset --corner ff_hot_low --samples 0``
   * - comparator_offset
     - ss_rc_low
     - ``offset_mv`` = 0.0008, no mismatch (schematic)
     - Meets the budget of 10 mV. The figure is the systematic offset only.
     - ``signoff sim bench/crossing.toml comparator_offset --corner ss_rc_low --samples 0``
   * - comparator_offset
     - ff_rc_high
     - ``offset_mv`` = 2.00, no mismatch (schematic)
     - Meets the budget of 10 mV. The figure is the systematic offset only.
     - ``signoff sim bench/crossing.toml comparator_offset --corner ff_rc_high --samples 0``
   * - fsm_supply
     - ss_cold
     - ``failures`` = 0 at 0.86 V (schematic, earlier run)
     - Meets the row of 0.
     - earlier ``signoff sim signoff/rigstart.toml fsm_supply`` run
   * - fsm_supply
     - ff_hot
     - ``failures`` = 0 (schematic, earlier run)
     - Meets the row of 0.
     - earlier ``signoff sim signoff/rigstart.toml fsm_supply`` run
   * - fsm_supply
     - ff_hot_low
     - ``failures`` = 0, ``vout_v`` = 0.86, ``i_cal_ua`` = 0.149, ``i_locked_ua`` = 0.029, ``t_lock_us`` = 67.3, ``settle_clocks`` = 4 (synthesised netlist, sampler and comparator schematic)
     - Meets the row of 0.
     - ``signoff sim bench/crossing.toml fsm_supply --corner ff_hot_low --samples 0``
   * - fsm_supply
     - ss_rc_low
     - ``failures`` = 0, ``vout_v`` = 0.86, ``i_cal_ua`` = 0.135, ``i_locked_ua`` = 0.026, ``t_lock_us`` = 67.3, ``settle_clocks`` = 4 (synthesised netlist, sampler and comparator schematic)
     - Meets the row of 0.
     - ``signoff sim bench/crossing.toml fsm_supply --corner ss_rc_low --samples 0``
   * - fsm_supply
     - ff_rc_high
     - ``failures`` = 0, ``vout_v`` = 1.95, ``i_cal_ua`` = 0.444, ``i_locked_ua`` = 0.102, ``t_lock_us`` = 67.3, ``settle_clocks`` = 4 (synthesised netlist, sampler and comparator schematic)
     - Meets the row of 0. The calibration current is above the plan's 0.3 uA, as at ff_hot.
     - ``signoff sim bench/crossing.toml fsm_supply --corner ff_rc_high --samples 0``
   * - tap_step
     - tt
     - ``settle_13_11_us`` = 271.7, ``settle_11_13_us`` = 107.8, slowest time constant 51.3 us (schematic pump, earlier run)
     - Works. Four time constants are 205 us.
     - ``signoff sim signoff/rigstart.toml tap_step`` (before the pump was extracted)
   * - tap_step
     - ss_cold
     - ``settle_13_11_us`` = 284.4, ``settle_11_13_us`` = 151.3, slowest time constant 53.7 us (schematic pump, earlier run)
     - Works. Four time constants are 215 us.
     - ``signoff sim signoff/rigstart.toml tap_step`` (before the pump was extracted)
   * - tap_step
     - ff_hot
     - ``settle_13_11_us`` = 23.2, ``settle_11_13_us`` = 22.4, slowest time constant 4.4 us (schematic pump, earlier run)
     - Works. Four time constants are 18 us.
     - ``signoff sim signoff/rigstart.toml tap_step`` (before the pump was extracted)
   * - tap_step
     - ss_cold
     - ``settle_13_11_us`` = 285.5, ``vout_13_11_us_v`` = 1.657, ``settle_11_13_us`` = 151.2, ``vout_11_13_us_v`` = 1.640, ``kick_na`` = 46.8, slowest time constant 53.9 us (extracted pump)
     - Works. This is the slowest corner. Four time constants (215.5 us) fit in the 256 us window of ``SETTLE_CLOCKS``, which holds 4.75 of them. The 0.5 % settling time itself (285.5 us) is longer than the window, so about 0.9 % of a 13 to 11 step is left when the window closes.
     - ``signoff sim bench/crossing.toml tap_step --corner ss_cold --samples 0``
   * - tap_step
     - ff_hot
     - ``settle_13_11_us`` = 23.6, ``vout_13_11_us_v`` = 1.757, ``settle_11_13_us`` = 22.6, ``vout_11_13_us_v`` = 1.763, ``kick_na`` = 57.7, slowest time constant 4.5 us (extracted pump)
     - Works. Four time constants are 18 us.
     - ``signoff sim bench/crossing.toml tap_step --corner ff_hot --samples 0``

The following were not run. No bench ran with mismatch at ff_hot_low, ss_rc_low or ff_rc_high, so the comparator's offset there is the systematic offset alone, and ``pgood`` at the crossings is the nominal device without its 20 seeds. ``tap_step`` was not run at the three crossings, ``fsm_supply`` was not repeated at ss_cold or ff_hot, and ``clamp_taps`` (the clamp's row) was not run at ss_rc_low, where ``clamp_edge`` holds VOUT highest. The benches with more than a block (``system``, ``clamp_taps``, ``clamp_loop``, ``pgood_ripple`` and ``pgood_dip``) were not run at the crossings. The failure of ``monitor`` at ff_rc_high has not been mended, and it is not kept as a row yet.
