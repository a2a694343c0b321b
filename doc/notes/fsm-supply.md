# cal_fsm loses its sequence at 0.8 V at ss_cold

PGOOD falls at 0.914 to 0.932 V at ss_cold over 20 seeds (signoff sim of the pgood bench), and cal_fsm must calibrate at every VOUT above that. At ss, 0 C and 1 MHz the SETTLE_CLOCKS = 8 netlist calibrated in order at 0.9 V and at 0.85 V (sample A, trial, sample B, strobe, restore, LOCK, TAP = 3). At 0.8 V it failed, and at 0.6 V the logic did not move at all. The 0.8 V run gave the same edge times with backward Euler and with second-order Gear at `reltol=1e-4`, so the failure is the circuit's, not the solver's.

At 0.8 V the gated clock from sky130_fd_sc_hd__dlclkp_1 rises 170 ns after CLK, reaches only 0.73 V, and falls 92 ns after CLK falls. The dfrtp_1 outputs (count_0 to count_2) change 0.45 to 0.6 us after the gated clock rises, within 60 ns of its fall, because the flip-flops' pfet_01v8_hvt devices have a threshold close to the supply at ss and 0 C. Less than half a period is then left for the next-state logic. The settling count wrapped from 7 to 0 at 29.5 us, but the stage flip-flops (xdfrtp_1_49 to 51 in that netlist) took SAMPLE_A one clock later, at 30.5 us. Sample A then ran with RST never high, and at 38.5 us RST, SMPA and BYP0 rose together, after which BYP0 fell again at the next clock and sample B and LOCK never came.

The fix is in the RTL or the detector and is not made here. Either the falling PGOOD threshold at ss_cold is kept above the lowest VOUT at which the FSM is shown to calibrate (0.85 V so far, on the 8-clock netlist), or the FSM's state runs from a slower clock (CLK divided by 4, with SETTLE_CLOCKS scaled to keep the settling time) so that a launch half a period late still meets setup. Both must then be rerun on the 256-clock netlist.

## 256-clock netlist

The 256-clock netlist calibrated in order at tt and at ff_hot, with every edge on the clock that the RTL gives. Its currents from VOUT include the charge that the clock input takes from the clock driver.

| Corner | VOUT | Before PGOOD | Calibrating | Locked | LOCK after PGOOD | TAP |
|---|---|---|---|---|---|---|
| tt | 1.5 V | 0.039 uA | 0.317 uA | 0.039 uA | 787.3 us | 3 |
| ff_hot | 1.95 V | 0.078 uA | 0.530 uA | 0.077 uA | 787.3 us | 3 |

The locked current at ff_hot is within its 0.1 uA budget. The current while calibrating is above the 0.3 uA of the plan at both corners, and the clock input takes 0.015 to 0.022 uA of it.

At ss_cold and 0.9 V the run went out of order and locked at TAP = 2, but the count_1 flip-flop lost a race that the solver stepped over (doc/notes/fsm-supply-integration.md). No result at ss_cold on this netlist is valid yet, and the low-VOUT levels were not run.

## Bench timing

The first gated edge comes one clock after the synchroniser's output rises. The clock rises at 0.25 us in each period and PGOOD at 19.95 us, so the first gated edge is at 22.25 us. Counting from it, the RTL places sample A at 278.25 us, the trial at 285.25 us, sample B at 542.25 us, the strobe at 549.25 us, the read and restore at 551.25 us and LOCK at 807.25 us. The bench's CMP falls at 549.85 us, after the strobe and before the read, so the trial is rejected and the tap returns to 3. A CMP step before the strobe would fail a working FSM. At ss_cold and 0.9 V the cells' delay moves each edge by about 0.15 us.
