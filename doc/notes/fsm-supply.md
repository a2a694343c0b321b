# cal_fsm loses its sequence at 0.8 V at ss_cold

PGOOD falls near 0.8 V, so cal_fsm must calibrate at every VOUT above that. At ss, 0 C and 1 MHz the SETTLE_CLOCKS = 8 netlist calibrated in order at 0.9 V and at 0.85 V (sample A, trial, sample B, strobe, restore, LOCK, TAP = 3). At 0.8 V it failed, and at 0.6 V the logic did not move at all. The 0.8 V run gave the same edge times with backward Euler and with second-order Gear at `reltol=1e-4`, so the failure is the circuit's, not the solver's.

At 0.8 V the gated clock from sky130_fd_sc_hd__dlclkp_1 rises 170 ns after CLK, reaches only 0.73 V, and falls 92 ns after CLK falls. The dfrtp_1 outputs (count_0 to count_2) change 0.45 to 0.6 us after the gated clock rises, within 60 ns of its fall, because the flip-flops' pfet_01v8_hvt devices have a threshold close to the supply at ss and 0 C. Less than half a period is then left for the next-state logic. The settling count wrapped from 7 to 0 at 29.5 us, but the stage flip-flops (xdfrtp_1_49 to 51 in that netlist) took SAMPLE_A one clock later, at 30.5 us. Sample A then ran with RST never high, and at 38.5 us RST, SMPA and BYP0 rose together, after which BYP0 fell again at the next clock and sample B and LOCK never came.

The fix is in the RTL or the detector and is not made here. Either the falling PGOOD threshold at ss_cold is raised above the lowest VOUT at which the FSM is shown to calibrate (0.85 V so far, on the 8-clock netlist), or the FSM's state runs from a slower clock (CLK divided by 4, with SETTLE_CLOCKS scaled to keep the settling time) so that a launch half a period late still meets setup. Both must then be rerun on the 256-clock netlist.

## Bench timing

The first gated edge comes one clock after the synchroniser's output rises. With PGOOD at 20.2 us, the first strobe of the 256-clock netlist is due at about 549.6 us, the read at 551.5 us and LOCK at 807.5 us, by adding 248 clocks a window to the 8-clock run's edges (53.6, 55.5 and 63.5 us). The bench's CMP therefore falls at 550.1 us. An earlier schedule at 549 us would have fallen before the strobe and failed a working FSM.
