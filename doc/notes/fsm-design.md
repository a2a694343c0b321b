# Calibration FSM

cal_fsm (rtl/cal_fsm.sv) picks the pump tap that gives the highest VOUT by a hill climb from 13 stages downward. It is synthesised into sky130_fd_sc_hd by rtl/build_netlist.py, which runs rtl/cal_fsm.tcl in Yosys and writes build/cal_fsm/cal_fsm.v and build/cal_fsm/cal_fsm.spice. The SPICE file holds the subcircuit and copies of the kit cells it uses. Junction areas are added to the kit's transistors (W x 0.29 um and 2 (W + 0.29) um, as for the hand-drawn blocks), since the kit's netlists carry none, and every net driven inside the block gets a 2 fF wire-load estimate.

Two flip-flops synchronise PGOOD on the free-running clock and are cleared while PGOOD is low. Their output is the asynchronous reset of the rest of the logic, which runs on the gated clock of one sky130_fd_sc_hd__dlclkp_1. The gate is open while the synchronised reset is released and LOCK is low. The tap is held one-hot in the BYP flip-flops, and TAP is decoded from them for read-back only, so the bypass switches never see a decoding glitch. RST, SMPA, SMPB, CMPCLK and LOCK are flip-flop outputs too.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | 1 MHz, free running |
| PGOOD | input | asynchronous, low resets the FSM |
| CMP | input | comparator OUT, high when HB is above HA, valid 200 ns after CMPCLK rises |
| TAP[1:0] | output | tap code, (active stages - 7) / 2 |
| LOCK | output | high once the tap is final and the clock is gated |
| BYP[2:0] | output | bypass switches, 000 at TAP = 3, then one-hot (BYP0 at TAP = 2, BYP2 at TAP = 0) |
| RST | output | divider clear |
| SMPA, SMPB | output | sample switches of HA and HB |
| CMPCLK | output | comparator clock |
| VOUT, VSS | supply | SPICE subcircuit only |

| Parameter | Default | Use |
|---|---|---|
| SETTLE_CLOCKS | 256 | settling window after every tap change and after reset release |
| CLEAR_CLOCKS | 2 | RST and SMPx high together |
| HOLD_CLOCKS | 4 | SMPx high after RST falls |

## Sequence

Counts are clocks of the gated clock. Each sample stage opens with one idle clock.

| Stage | Clocks | Outputs | Next |
|---|---|---|---|
| reset release | 3 | all low | settle (reference) |
| settle (reference) | SETTLE_CLOCKS | all low | sample A |
| sample A | 1 + CLEAR + HOLD + 1 | RST and SMPA, then SMPA, then a clock of gap | TAP steps down, settle (trial) |
| settle (trial) | SETTLE_CLOCKS | all low | sample B |
| sample B and compare | 1 + CLEAR + HOLD + 3 | RST and SMPB, SMPB, a clock of gap, CMPCLK for one clock, one clock low | CMP read on the last edge |
| CMP high, TAP above 0 | | | sample A at once |
| CMP high, TAP = 0 | | | LOCK |
| CMP low | | | previous tap restored, settle (final), LOCK |

The gap after sample A keeps HA from tracking VOUT once the tap has moved, and the gap after sample B lets the hold settle before the comparator is strobed. A tie (CMP low) keeps the tap with more stages. From the PGOOD rise, a calibration that rejects the first trial locks after 789 clocks, and one that goes down to 7 stages locks after 1081 clocks. Each accepted step that is followed by a rejected one adds 274 clocks.

## Verification

| Check | Tool | Result |
|---|---|---|
| rtl/tb_cal_fsm.sv, 9 cases, SETTLE_CLOCKS = 256 | Icarus | failures = 0 |
| the same bench with SETTLE_CLOCKS = 8 | Icarus | failures = 0 |
| bench/fsm_reset.py, RTL and gate netlist | Icarus, kit functional models | unknown_outputs = 0 |
| transistor netlist (SETTLE_CLOCKS = 8) against RTL, 140 clocks, ss, 0 C, VOUT = 1.2 V | ngspice, method=gear | every output matches on every clock |
| the same at VOUT = 0.9 V | ngspice, method=gear | every output matches on every clock |

The Icarus bench models the pump as a first-order step to a table value per tap with a time constant of SETTLE_CLOCKS / 6.4 clocks, holds HA and HB at the falling edge of SMPA and SMPB, and drives CMP unknown for 200 ns after each CMPCLK rise. A trial must beat the reference by 1 mV to be accepted. The cases are a best tap at each of 13, 11, 9 and 7 stages, three ties, a PGOOD fall in the middle of a settling window and a PGOOD pulse shorter than a clock after lock. On every clock the bench checks that BYP decodes TAP, that the tap moves by one and never during or right after a sample, that each sample has exactly its clear and hold clocks after at least SETTLE_CLOCKS of settling, that CMPCLK lasts one clock, one clock after SMPB falls, that LOCK rises only after a full window on the final tap and that the gated clock stops after it. `rtl/run_bench.py --tables FILE` runs cases from a file instead, one a line with VOUT at 7, 9, 11 and 13 stages and the best TAP.

| Netlist figure | SETTLE_CLOCKS = 256 | SETTLE_CLOCKS = 8 |
|---|---|---|
| kit cells | 80 | 66 |
| flip-flops | 21 | 17 |
| MOS transistors | 996 | 826 |

| Transistor run, SETTLE_CLOCKS = 8, 140 us | ss, 0 C, 1.2 V | ss, 0 C, 0.9 V |
|---|---|---|
| ngspice CPU time | 112 s | 129 s |
| VOUT current while calibrating | 205 nA | 149 nA |
| VOUT current after LOCK | 18 nA | 11 nA |

Each output carried 20 fF in these runs, and the inputs came through 1 kohm with 10 ns edges. The current while calibrating is the average from the PGOOD rise to LOCK.
