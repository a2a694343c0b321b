# Calibration FSM

cal_fsm (rtl/cal_fsm.sv) picks the pump tap that gives the highest VOUT by a hill climb from 13 stages downward. It is synthesised into sky130_fd_sc_hd by rtl/build_netlist.py, which runs rtl/cal_fsm.tcl in Yosys and writes build/cal_fsm/cal_fsm.v and build/cal_fsm/cal_fsm.spice. The SPICE file holds the subcircuit and copies of the kit cells it uses. Junction areas are added to the kit's transistors (W x 0.29 um and 2 (W + 0.29) um, as for the hand-drawn blocks), since the kit's netlists carry none, and every net driven inside the block gets a 2 fF wire-load estimate.

Two flip-flops synchronise PGOOD on the free-running clock and are cleared while PGOOD is low. Their output is the asynchronous reset of the rest of the logic. Two sky130_fd_sc_hd__dlclkp_1 gates take CLK. The tick gate is open while the reset is released and LOCK is low, and clocks one flip-flop (the phase) that toggles on every tick. The state gate is open when the phase is high and LOCK is low, so the state clock has one edge for every two CLK edges. Both gates take CLK itself, so the state clock's edges are as early as the tick's and no gated clock is gated again. The tap is held one-hot in the BYP flip-flops, and TAP is decoded from them for read-back only, so the bypass switches never see a decoding glitch. RST, SMPA, SMPB, MARGIN, CMPCLK and LOCK are flip-flop outputs too.

The state clock is CLK divided by 2 because at ss and 0 C near 0.8 V a flip-flop launches about half a CLK period late, and a next-state path that starts then misses the following CLK edge (doc/notes/fsm-supply.md). With a 2 us state period a launch 1 us late still leaves 1 us for the next-state logic. The division also halves the clock power of the state flip-flops.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | 1 MHz, free running |
| PGOOD | input | asynchronous, low resets the FSM |
| CMP | input | comparator OUT, high when HB is above HA, read one state clock after CMPCLK rises |
| TAP[1:0] | output | tap code, (active stages - 7) / 2 |
| LOCK | output | high once the tap is final and both gates are closed |
| BYP[2:0] | output | bypass switches, 000 at TAP = 3, then one-hot (BYP0 at TAP = 2, BYP2 at TAP = 0) |
| RST | output | divider clear |
| SMPA, SMPB | output | sample switches of HA and HB |
| MARGIN | output | adds the margin capacitor to divider B, changes only while B is cleared |
| CMPCLK | output | comparator clock |
| VOUT, VSS | supply | SPICE subcircuit only |

The SPICE subcircuit's port order is CLK PGOOD CMP TAP0 TAP1 LOCK BYP0 BYP1 BYP2 RST SMPA SMPB MARGIN CMPCLK VOUT VSS.

| Parameter | Default | Use |
|---|---|---|
| SETTLE_CLOCKS | 128 | settling window in state clocks (256 us) after every tap change and after reset release |
| CLEAR_CLOCKS | 1 | RST and the selected SMPx high together (2 us) |
| HOLD_CLOCKS | 2 | SMPx high after RST falls (4 us) |

## Comparisons

Divider A holds the reference sample for the whole trial. Divider B has two ratios against A, set in the sampler by capacitors (spice/sampler.spice).

| Divider B | Ratio against A | Used for | Comparator high means |
|---|---|---|---|
| MARGIN low, B tracks VOUT | 2.8 to 3.5 % above | early checks during the trial | trial not yet a step below the reference |
| MARGIN high, B held | 1.2 to 1.35 % below | final compare at the end of the trial | trial above the reference by the margin |

The ratios come from a DC run of the sampler and comparator at 1.5 V at tt, ss_cold and ff_hot (hand runs, schematic). The margin covers the comparator's worst offset over 20 seeds at every corner (4.2 mV at ss_cold, `signoff sim signoff/rigstart.toml comparator_offset --samples 20` on the step-independent deck, schematic; design note "Comparator offset bench: the decision followed the time step"), which is 0.7 % of HA at VOUT = 0.9 V, and the ripple left after the sense filter (1.3 mV on HB at 125 mV of ripple, tt). A trial that the clamp holds level with the reference is therefore rejected, and the longer pump is kept.

B tracks VOUT through the sense filter from the clear of sample A until the final compare. B is cleared twice a trial: with A in sample A (both switches high with RST), and alone with MARGIN at the start of sample B. MARGIN's switch is also closed by B's clear, so the margin capacitor's floating plate is discharged at every clear and moves no charge onto HB when MARGIN changes.

## Sequence

Counts are state clocks (2 us). Outputs are registered from the stage, so each appears one state clock after the stage that sets it, and each sample stage opens with that idle clock.

| Stage | State clocks | Outputs, clock by clock | Next |
|---|---|---|---|
| reset release | 2 CLK periods, then the first tick | all low | settle (reference) |
| settle (reference) | SETTLE_CLOCKS | all low | sample A |
| sample A | 1 + CLEAR + HOLD + 1 | idle, then RST SMPA SMPB, then SMPA SMPB for HOLD clocks, then SMPB alone (gap) | TAP one step down, trial |
| trial | up to SETTLE_CLOCKS | SMPB throughout, CMPCLK high on every second clock from the second | CMP low on a read: previous tap restored at once, settle (final). End of window: sample B |
| sample B | 1 + CLEAR + HOLD + 3 | SMPB, then RST SMPB MARGIN, then SMPB MARGIN for HOLD clocks, then MARGIN (gap), then MARGIN CMPCLK, then MARGIN (read clock) | CMP read on the last edge |
| after sample B, CMP high, TAP above 0 | | | sample A at once |
| after sample B, CMP high, TAP = 0 | | | LOCK |
| after sample B, CMP low | | | previous tap restored, settle (final) |
| settle (final) | SETTLE_CLOCKS | all low | LOCK |

An early check is read on the clock edge that ends its strobe, one state clock after CMPCLK rises. The first strobe comes one state clock after the tap steps, so a trial is checked every 4 us from 2 us into its window. A read at the last clock of the window is acted on before sample B starts. The gap after sample A keeps HA from tracking VOUT once the tap has moved, and the gap after sample B lets the hold settle before the final strobe.

A restored tap gets a whole settling window before LOCK, whether the trial was aborted or rejected. From the PGOOD rise, in CLK periods of the RTL bench: a first trial aborted 28 us into its window locks after 553, one rejected at its end after 795, and a climb down to 7 stages after 1099.

## Abort step and check interval

A trial is aborted when the filtered VOUT has fallen below Vref / (1 + s), with s = 2.8 to 3.5 %. It is seen at the next strobe, at most 4 us later, and acted on 2 us after that, while the sense filter (2.7 us at tt) lags a falling VOUT by its slope times its time constant. VOUT is then at most s Vref + S (4 + 2 + 2.7 us) below the reference, where S is the trial's falling slope.

The reference is taken after PGOOD has risen, so it lies at least the hysteresis (219 mV over 20 seeds at every corner) above the falling threshold. Finding D11's trial fell from 1.72 to 0.89 V in about 110 us, 7.5 mV/us on average. A first-order fall with the pump's slowest time constant of 60 us to the same point starts at about 16 mV/us. With a reference of 1.15 V at ss_cold the drop at the restore is then 40 mV + 16 mV/us x 8.7 us = 179 mV, or 105 mV at 7.5 mV/us, against 219 mV of hysteresis. What is left covers the fall in the few microseconds before the restored tap catches VOUT and the ripple after PGOOD's filter. A falling slope above about 20 mV/us at that reference would use up the hysteresis. This bound comes from these figures and the RTL bench, not from a whole-circuit run.

The step must also stay clear of a trial's normal start, where VOUT can dip while the bypassed stages recharge before it settles higher. A better trial that dips by more than s at first is aborted, and the longer pump is kept.

## Verification

| Check | Tool | Result |
|---|---|---|
| rtl/tb_cal_fsm.sv, 12 cases, SETTLE_CLOCKS = 128 | Icarus | failures = 0 |
| the same bench with SETTLE_CLOCKS = 8 | Icarus | failures = 0 |
| bench/fsm_reset.py, RTL and gate netlist | Icarus, kit functional models | unknown_outputs = 0 |
| monitor, early checks at -1, -5, -2 and -4.5 % and final compares at +0.5, +2.2, 0 and +2.5 %, 25 and 125 mV of 4 MHz ripple, tt (`signoff sim signoff/rigstart.toml monitor --corner tt`, schematic) | ngspice | wrong_decisions = 0, droop_mv = 0.14, ripple_mv = 1.2, decision_ns = 15.7. ss_cold and ff_hot not run yet |
| fsm_supply, netlist on transistors against the RTL | ngspice | see doc/notes/fsm-supply.md |

The Icarus bench models the pump as a first-order step to a table value per tap with a time constant of the window divided by 6.4 (40 us), and the sense filter as a first-order lag of 2.7 us. HA is held at the falling edge of SMPA. HB follows the filter while SMPB is high and holds at its falling edge, and its ratio is 3 % above A's, or 1.2 % below with MARGIN set at B's clear. CMP is unknown for 200 ns after each CMPCLK rise. The cases are a best tap at each of 13, 11, 9 and 7 stages, a four-way tie under the clamp, a tie of 11 and 9 stages, 9 stages within the margin of 7, a trial a little worse than the reference, two trials that fall fast (7 stages from 1.7 V and 11 stages from 1.5 V, both about 30 mV/us at first), a PGOOD fall in the middle of a settling window and a PGOOD pulse shorter than a clock after lock.

On every CLK the bench checks that BYP decodes TAP, that the tap moves by one step and never during sample A or a clear, that a tap step down never comes during sample B, that every clear and hold has its length, that sample A and sample B each start after a full window, that B tracks from the clear of sample A, that MARGIN changes only during a clear or at the read, that every strobe lasts one state clock with a precharge clock between strobes, that LOCK rises only after a full window on the final tap, and that both gated clocks stop after it. For every abort it checks that VOUT has fallen by less than s Vref plus the largest slope of the trial times 8.7 us (three state clocks and the filter's time constant). In the 30 mV/us case of 7 stages the abort came 8 us into the trial, 218 mV below a 1.7 V reference, against a bound of 312 mV. `rtl/run_bench.py --tables FILE` runs cases from a file instead, one a line with VOUT at 7, 9, 11 and 13 stages and the best TAP.

| Netlist figure | SETTLE_CLOCKS = 128 | SETTLE_CLOCKS = 8 |
|---|---|---|
| kit cells | 94 | 75 |
| flip-flops | 22 | 18 |
