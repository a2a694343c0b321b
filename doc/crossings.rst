Corner crossings
================

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, in addition to the corners that CI runs (tt, ss_cold and ff_hot). The crossings are defined in ``bench/crossing.toml``, which includes ``signoff/rigstart.toml``. ff_hot_low is ff at 70 C with VIN at 100 mV, R and C low and the VOUT-supplied blocks at 0.9 V. ss_rc_low is ss at 0 C with R and C low, and ff_rc_high is ff at 70 C with R and C high, both at 200 mV. The new runs were made at commit 9256706 with ``signoff sim`` on one core each, no mismatch (``--samples 0``) and an output folder outside the repository. The clamp's rows (``clamp_iv``, ``clamp_edge`` and ``clamp_loop``) were run again on bba08e9, after the clamp's change for the ends of the temperature range. The pump is the extracted netlist (Magic) in ``osc_start`` and ``tap_step``, and every other block is the schematic. Rows marked as earlier runs reuse figures that were made before these runs on ``signoff/rigstart.toml`` and were not repeated. A verdict holds a figure against the specification's row or the plan's budget where one applies, and otherwise says whether the block works. The pump's slowest time constant is the longer ``tap_step`` settling time (0.5 % of the step) divided by ln(200). The FSM's settling window is ``SETTLE_CLOCKS`` = 128 state clocks, which is 256 us.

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
     - ``i_155_na`` = 128.7, ``i_160_na`` = 118580.0, ``i_190_ua`` = 1620, ``v_1u_v`` = 1.561, ``v_10u_v`` = 1.575, ``i_vout_na`` = 2.4 at 0.9 V (schematic)
     - At least 10 uA at 1.90 V. With slow transistors the clamp's level lies near 1.56 V, so it already conducts at 1.55 V (the plan's 0.1 uA at 1.55 V is set at ff_hot).
     - ``signoff sim bench/crossing.toml clamp_iv --corner ss_cold --samples 0``
   * - clamp_iv
     - ss_rc_low
     - ``i_155_na`` = 128.7, ``i_160_na`` = 118580.0, ``i_190_ua`` = 1620, ``v_1u_v`` = 1.561, ``v_10u_v`` = 1.575, ``i_vout_na`` = 2.4 at 0.9 V (schematic)
     - At least 10 uA at 1.90 V. With slow transistors the clamp's level lies near 1.56 V, so it already conducts at 1.55 V (the plan's 0.1 uA at 1.55 V is set at ff_hot).
     - ``signoff sim bench/crossing.toml clamp_iv --corner ss_rc_low --samples 0``
   * - clamp_iv
     - ff_hot
     - ``i_155_na`` = 68.4, ``i_160_na`` = 81.6, ``i_190_ua`` = 1332, ``v_1u_v`` = 1.710, ``v_10u_v`` = 1.729, ``i_vout_na`` = 1441200.0 at 1.95 V (schematic)
     - Meets the budget of at most 0.1 uA at 1.55 V and at least 10 uA at 1.90 V.
     - ``signoff sim bench/crossing.toml clamp_iv --corner ff_hot --samples 0``
   * - clamp_iv
     - ff_hot_low
     - ``i_155_na`` = 68.4, ``i_160_na`` = 81.6, ``i_190_ua`` = 1332, ``v_1u_v`` = 1.710, ``v_10u_v`` = 1.729, ``i_vout_na`` = 11.1 at 0.9 V (schematic)
     - Meets the budget of at most 0.1 uA at 1.55 V and at least 10 uA at 1.90 V.
     - ``signoff sim bench/crossing.toml clamp_iv --corner ff_hot_low --samples 0``
   * - clamp_iv
     - ff_rc_high
     - ``i_155_na`` = 68.4, ``i_160_na`` = 81.6, ``i_190_ua`` = 1332, ``v_1u_v`` = 1.710, ``v_10u_v`` = 1.729, ``i_vout_na`` = 1441200.0 at 1.95 V (schematic)
     - Meets the budget of at most 0.1 uA at 1.55 V and at least 10 uA at 1.90 V.
     - ``signoff sim bench/crossing.toml clamp_iv --corner ff_rc_high --samples 0``
   * - clamp_edge
     - ss_cold
     - ``step_max_v`` = 1.563, ``step_10us_v`` = 1.300, ``step_end_v`` = 1.563, ``ramp_max_v`` = 1.563, ``ramp_40us_v`` = 1.309, ``ramp_end_v`` = 1.563 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ss_cold --samples 0``
   * - clamp_edge
     - ss_rc_low
     - ``step_max_v`` = 1.617, ``step_10us_v`` = 1.475, ``step_end_v`` = 1.556, ``ramp_max_v`` = 1.628, ``ramp_40us_v`` = 1.477, ``ramp_end_v`` = 1.557 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ss_rc_low --samples 0``
   * - clamp_edge
     - ff_hot
     - ``step_max_v`` = 1.722, ``step_10us_v`` = 1.497, ``step_end_v`` = 1.722, ``ramp_max_v`` = 1.721, ``ramp_40us_v`` = 1.576, ``ramp_end_v`` = 1.721 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ff_hot --samples 0``
   * - clamp_edge
     - ff_hot_low
     - ``step_max_v`` = 1.722, ``step_10us_v`` = 1.497, ``step_end_v`` = 1.722, ``ramp_max_v`` = 1.721, ``ramp_40us_v`` = 1.576, ``ramp_end_v`` = 1.721 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ff_hot_low --samples 0``
   * - clamp_edge
     - ff_rc_high
     - ``step_max_v`` = 1.724, ``step_10us_v`` = 1.322, ``step_end_v`` = 1.724, ``ramp_max_v`` = 1.724, ``ramp_40us_v`` = 1.397, ``ramp_end_v`` = 1.724 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ff_rc_high --samples 0``
   * - clamp_loop
     - ss_rc_low
     - ``pm_deg`` = 93.7, ``vclamp_v`` = 1.571, ``iclamp_ua`` = 5.18 (schematic)
     - Meets the row of at least 45 deg.
     - ``signoff sim bench/crossing.toml clamp_loop --corner ss_rc_low --samples 0``
   * - clamp_loop
     - ff_hot_low
     - ``pm_deg`` = 93.3, ``vclamp_v`` = 1.723, ``iclamp_ua`` = 4.94 (schematic)
     - Meets the row of at least 45 deg.
     - ``signoff sim bench/crossing.toml clamp_loop --corner ff_hot_low --samples 0``
   * - clamp_loop
     - ff_rc_high
     - ``pm_deg`` = 94.5, ``vclamp_v`` = 1.723, ``iclamp_ua`` = 4.94 (schematic)
     - Meets the row of at least 45 deg.
     - ``signoff sim bench/crossing.toml clamp_loop --corner ff_rc_high --samples 0``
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

The following were not run. No bench ran with mismatch at ff_hot_low, ss_rc_low or ff_rc_high, so the comparator's offset there is the systematic offset alone, and ``pgood`` at the crossings is the nominal device without its 20 seeds. ``tap_step`` was not run at the three crossings, ``fsm_supply`` was not repeated at ss_cold or ff_hot, and ``clamp_taps`` (the clamp's row) was not run at ss_rc_low, where ``clamp_edge`` peaks 65 mV above ss_cold. The benches with more than a block (``system``, ``clamp_taps``, ``pgood_ripple`` and ``pgood_dip``) were not run at these three crossings. The failure of ``monitor`` at ff_rc_high has not been mended, and it is not kept as a row yet.

Ends of the temperature range
-----------------------------

The specification's range of 0 to 70 C crosses each process at both ends. ss_hot is ss at 70 C with R and C high, ff_cold is ff at 0 C with R and C low, and tt_cold and tt_hot are tt at 0 and 70 C, all defined in ``bench/crossing.toml``. CI runs the clamp's row at tt_cold and ff_cold (``clamp_cold``), the locked VOUT at ss_hot (``vout_1u_hot``) and PGOOD's rise and hysteresis at ss_hot and ff_cold, each as a row of ``signoff/rigstart.toml`` with the temperature in its ``at``. The runs below are ``signoff sim`` on bba08e9 unless another commit is named, with no mismatch unless said.

.. list-table::
   :header-rows: 1
   :widths: 12 10 33 25 20

   * - Bench
     - Corner
     - Figure
     - Verdict
     - Command
   * - clamp_iv
     - ss_hot
     - ``i_155_na`` = 633.1, ``i_160_na`` = 99097.0, ``i_190_ua`` = 1287, ``v_1u_v`` = 1.554, ``v_10u_v`` = 1.571, ``i_vout_na`` = 4.6 at 0.9 V (schematic)
     - At least 10 uA at 1.90 V. With slow transistors the clamp's level lies near 1.56 V, so it already conducts at 1.55 V (the plan's 0.1 uA at 1.55 V is set at ff_hot).
     - ``signoff sim bench/crossing.toml clamp_iv --corner ss_hot --samples 0``
   * - clamp_iv
     - ff_cold
     - ``i_155_na`` = 54.3, ``i_160_na`` = 60.6, ``i_190_ua`` = 1702, ``v_1u_v`` = 1.706, ``v_10u_v`` = 1.719, ``i_vout_na`` = 1825200.0 at 1.95 V (schematic)
     - Meets the budget of at most 0.1 uA at 1.55 V and at least 10 uA at 1.90 V.
     - ``signoff sim bench/crossing.toml clamp_iv --corner ff_cold --samples 0``
   * - clamp_iv
     - tt_cold
     - ``i_155_na`` = 42.2, ``i_160_na`` = 48.1, ``i_190_ua`` = 1668, ``v_1u_v`` = 1.636, ``v_10u_v`` = 1.649, ``i_vout_na`` = 37.4 at 1.5 V (schematic)
     - Meets the budget of at most 0.1 uA at 1.55 V and at least 10 uA at 1.90 V.
     - ``signoff sim bench/crossing.toml clamp_iv --corner tt_cold --samples 0``
   * - clamp_iv
     - tt_hot
     - ``i_155_na`` = 55.4, ``i_160_na`` = 85.4, ``i_190_ua`` = 1320, ``v_1u_v`` = 1.635, ``v_10u_v`` = 1.653, ``i_vout_na`` = 45.9 at 1.5 V (schematic)
     - Meets the budget of at most 0.1 uA at 1.55 V and at least 10 uA at 1.90 V.
     - ``signoff sim bench/crossing.toml clamp_iv --corner tt_hot --samples 0``
   * - clamp_edge
     - ss_hot
     - ``step_max_v`` = 1.571, ``step_10us_v`` = 1.408, ``step_end_v`` = 1.571, ``ramp_max_v`` = 1.572, ``ramp_40us_v`` = 1.454, ``ramp_end_v`` = 1.572 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ss_hot --samples 0``
   * - clamp_edge
     - ff_cold
     - ``step_max_v`` = 1.696, ``step_10us_v`` = 1.309, ``step_end_v`` = 1.689, ``ramp_max_v`` = 1.696, ``ramp_40us_v`` = 1.330, ``ramp_end_v`` = 1.691 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner ff_cold --samples 0``
   * - clamp_edge
     - tt_cold
     - ``step_max_v`` = 1.632, ``step_10us_v`` = 1.306, ``step_end_v`` = 1.631, ``ramp_max_v`` = 1.632, ``ramp_40us_v`` = 1.319, ``ramp_end_v`` = 1.631 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner tt_cold --samples 0``
   * - clamp_edge
     - tt_hot
     - ``step_max_v`` = 1.645, ``step_10us_v`` = 1.449, ``step_end_v`` = 1.645, ``ramp_max_v`` = 1.645, ``ramp_40us_v`` = 1.509, ``ramp_end_v`` = 1.645 (schematic)
     - Works.
     - ``signoff sim bench/crossing.toml clamp_edge --corner tt_hot --samples 0``
   * - clamp_loop
     - ss_hot
     - ``pm_deg`` = 93.8, ``vclamp_v`` = 1.566, ``iclamp_ua`` = 5.18 (schematic)
     - Meets the row of at least 45 deg.
     - ``signoff sim bench/crossing.toml clamp_loop --corner ss_hot --samples 0``
   * - clamp_loop
     - ff_cold
     - ``pm_deg`` = 92.6, ``vclamp_v`` = 1.715, ``iclamp_ua`` = 4.95 (schematic)
     - Meets the row of at least 45 deg.
     - ``signoff sim bench/crossing.toml clamp_loop --corner ff_cold --samples 0``
   * - clamp_loop
     - tt_cold
     - ``pm_deg`` = 94.2, ``vclamp_v`` = 1.645, ``iclamp_ua`` = 5.06 (schematic)
     - Meets the row of at least 45 deg.
     - ``signoff sim bench/crossing.toml clamp_loop --corner tt_cold --samples 0``
   * - clamp_loop
     - tt_hot
     - ``pm_deg`` = 94.3, ``vclamp_v`` = 1.647, ``iclamp_ua`` = 5.06 (schematic)
     - Meets the row of at least 45 deg.
     - ``signoff sim bench/crossing.toml clamp_loop --corner tt_hot --samples 0``
   * - pgood
     - tt_cold
     - ``vrise_v`` = 1.367, 1.321 to 1.391 V over 20 seeds, ``hyst_mv`` = 227.1, ``vfall_v`` = 1.086 to 1.166 V over 20 seeds (schematic, run on 381ec5d)
     - Misses the rise of at most 1.35 V, as at ff_cold (pending, design note "PGOOD's rise at the ends of the temperature range").
     - ``signoff sim signoff/rigstart.toml pgood --corner tt --at temp=0``
   * - pgood
     - tt_hot
     - ``vrise_v`` = 1.140, 1.089 to 1.171 V over 20 seeds, ``hyst_mv`` = 294.3, ``vfall_v`` = 0.800 to 0.880 V over 20 seeds (schematic, run on 381ec5d)
     - Meets the rise and hysteresis rows. The fall is below the 0.90 V of the own row ``pgood_fall``, which CI holds at tt, ss_cold and ff_hot.
     - ``signoff sim signoff/rigstart.toml pgood --corner tt --at temp=70``
   * - clamp_taps
     - ss_hot
     - ``vout_max_v`` = 1.681, 13 stages settled at 1.5655 V (extracted pump, run on 0bafcf8)
     - Meets the row of at most 1.95 V.
     - ``signoff sim signoff/rigstart.toml clamp_taps --corner ss_cold --at temp=70 --samples 0``
   * - clamp_taps
     - tt_cold
     - ``vout_max_v`` = 1.757, 13 stages settled at 1.6327 V (extracted pump, run on 0bafcf8)
     - Meets the row of at most 1.95 V (``clamp_cold`` in CI).
     - ``signoff sim signoff/rigstart.toml clamp_taps --corner tt --at temp=0 --samples 0``
   * - clamp_taps
     - tt_hot
     - ``vout_max_v`` = 1.767, 13 stages settled at 1.6476 V, ``drift_13_mv`` = 0.00 (extracted pump)
     - Meets the row of at most 1.95 V.
     - ``signoff sim signoff/rigstart.toml clamp_taps --corner tt --at temp=70 --at vdd=0.3 --at iload=1e-7 --samples 0``
   * - clamp_taps
     - ff_cold
     - ``vout_max_v`` = 1.838, 13 stages settled at 1.7088 V (extracted pump, run on 0bafcf8)
     - Meets the row of at most 1.95 V (``clamp_cold`` in CI).
     - ``signoff sim signoff/rigstart.toml clamp_taps --corner ff_hot --at temp=0 --samples 0``
   * - system
     - ss_hot
     - ``vout_v`` = 1.5628, tap 3, ``t_pgood_us`` = 88.76, ``t_lock_us`` = 882.25, clamp 4.01 uA, no PGOOD fall (200 mV, 1 uA, no load step; extracted pump, co-simulated FSM; run on fefc4d4)
     - Meets the row of at least 1.4 V (``vout_1u_hot`` in CI).
     - ``signoff sim signoff/rigstart.toml system --corner ss_cold --at temp=70 --at vdd=0.2 --at iload=1e-6 --at istep=0``
   * - system
     - tt_cold
     - ``vout_v`` = 1.6273, tap 3, ``t_pgood_us`` = 69.52, ``cal_share_pct`` = 100.07, no PGOOD fall (same conditions, run on 8d7fd07)
     - Meets the row of at least 1.4 V.
     - ``signoff sim signoff/rigstart.toml system --corner tt --at temp=0 --at vdd=0.2 --at iload=1e-6 --at istep=0 --samples 0``
   * - system
     - tt_hot
     - ``vout_v`` = 1.6454, tap 3, ``t_pgood_us`` = 67.12, ``cal_share_pct`` = 100.20, no PGOOD fall (same conditions, run on 8d7fd07)
     - Meets the row of at least 1.4 V.
     - ``signoff sim signoff/rigstart.toml system --corner tt --at temp=70 --at vdd=0.2 --at iload=1e-6 --at istep=0 --samples 0``
   * - system
     - ff_cold
     - ``vout_v`` = 1.6906, tap 3, ``t_pgood_us`` = 54.67, ``cal_share_pct`` = 100.63, no PGOOD fall (same conditions, run on bba08e9)
     - Meets the row of at least 1.4 V.
     - ``signoff sim signoff/rigstart.toml system --corner ff_hot --at temp=0 --at vdd=0.2 --at iload=1e-6 --at istep=0 --samples 0``
   * - system
     - ss_hot
     - ``vout_v`` = 1.5554, tap 3, ``t_pgood_us`` = 172.90, ``cal_share_pct`` = 100.55, no PGOOD fall (150 mV, 0.1 uA, run on bba08e9)
     - Meets the weak end's rows (no fall, at least 97 %).
     - ``signoff sim signoff/rigstart.toml system --corner ss_cold --at temp=70 --at vdd=0.15 --at iload=1e-7 --at istep=0``

The weak end (150 mV, 0.1 uA) at ss_cold and ff_hot and the strong end (300 mV, 5 uA) at ss_cold were also run by hand on bba08e9 with the same commands as ``make cases``: no PGOOD fall, and 100.27 % and 101.52 % of the best window's VOUT at the weak end. The strong end's hand run was stopped for CPU before its share was printed; the CI run of 6112646 reads 100.11 % there, with no PGOOD fall. The rows at the temperature ends were not run with mismatch, except PGOOD's 20 seeds. ``clamp_taps`` was not run with ss or ff transistors at 27 C, and the whole circuit was not run at 300 mV at the temperature ends.
