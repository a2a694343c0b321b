# cal_fsm at its lowest supply

PGOOD falls at 0.914 to 0.932 V at ss_cold over 20 seeds (signoff sim of the pgood bench), and cal_fsm must calibrate at every VOUT above that, with 50 mV to spare, so at 0.86 V or less.

## The failure at 0.8 V

The first cut ran its state on the 1 MHz gated clock of one sky130_fd_sc_hd__dlclkp_1. At ss, 0 C and 0.8 V the gated clock rose 170 ns after CLK, reached only 0.73 V and fell 92 ns after CLK fell. The dfrtp_1 outputs (count_0 to count_2) changed 0.45 to 0.6 us after the gated clock rose, within 60 ns of its fall, because the flip-flops' pfet_01v8_hvt devices have a threshold close to the supply at ss and 0 C. Less than half a period was then left for the next-state logic. The settling count wrapped from 7 to 0 at 29.5 us, but the stage flip-flops took SAMPLE_A one clock later, sample A ran with RST never high, and sample B and LOCK never came. The 8-clock netlist of that cut calibrated in order at 0.9 and 0.85 V. The 0.8 V run gave the same edge times with backward Euler and with second-order Gear at `reltol=1e-4`, so the failure was the circuit's, not the solver's.

## Fix

The state now runs on CLK divided by 2 (doc/notes/fsm-design.md). A second dlclkp_1, also on CLK, passes every second edge, selected by a phase flip-flop on the 1 MHz tick. The phase flip-flop's next state is its own inverse, and the state flip-flops have 2 us for their next-state logic, so a launch half a CLK period late still meets setup with a whole CLK period to spare. SETTLE_CLOCKS is 128 state clocks, which keeps the settling window at 256 us, and CLEAR_CLOCKS and HOLD_CLOCKS are 1 and 2, which keep the clear and hold times at 2 and 4 us. The falling PGOOD threshold is not changed.

## Bench

bench/fsm_supply.py runs the RTL in Icarus (bench/fsm_supply.sv) and the synthesised netlist in ngspice with the same 1 MHz clock, the same PGOOD step and the comparator's answers at the RTL's times. The script accepts the first trial and makes the second one fall at its second early check, so a run has sample A, early checks, an accepted final compare, a second sample A, an abort, a restored tap and LOCK at TAP = 2. Every output is compared with the RTL at the end of every state clock and every 2 us while the outputs rest, and a level between 30 and 70 % of the supply counts as a difference. The bench prints failures = N and the currents from VOUT before PGOOD, while calibrating (PGOOD rise to LOCK, whole clock periods) and after LOCK, with the clock input's share added as the charge it takes from VOUT. At ss_cold it runs at 0.86 V in place of the corner's 0.9 V. In CI the netlist is built with SETTLE_CLOCKS = 4. The outputs load the sampler and comparator, and the bypass lines carry the gates of the pump's switches.

## Results

Schematic, ngspice-45, one thread, fixed seed, no mismatch. The 128-clock runs are hand runs of the same script with `--settle-clocks 128 --netlist build/cal_fsm/cal_fsm.spice` and the corner's header; the 4-clock runs are `signoff sim signoff/rigstart.toml fsm_supply --corner CORNER`.

| Build | Corner | VOUT | failures | Calibrating | Before PGOOD | Locked | LOCK after PGOOD | CPU time |
|---|---|---|---|---|---|---|---|---|
| 8 clocks, first form of the bench | tt | 1.5 V | 0 | 0.255 uA | 0.049 uA | 0.049 uA | 95.3 us | 126 s |
| 8 clocks, first form of the bench | ss_cold | 0.86 V | 0 | 0.126 uA | 0.025 uA | 0.025 uA | 95.3 us | 727 s |
| 4 clocks, points after every rising edge | ss_cold | 0.86 V | 0 | 0.136 uA | 0.028 uA | 0.028 uA | 67.3 us | 401 s |

The 8-clock rows come from the bench before it was shortened for CI, with PGOOD at 19.95 us and points after both edges of every clock at ss_cold. The 128-clock runs at ss_cold (0.86 V) and at ff_hot (1.95 V) were started by hand and had not finished after 55 and 41 CPU-minutes, so the 256 us window at the lowest supply is not yet shown on transistors, and neither are the 4-clock runs of the present bench at tt, ff_hot and ss_cold.

The 4-clock run at ss_cold, with points after the rising edge of every clock period, took 401 CPU-seconds against a budget of 300, so the points are now placed only while the gates are open. That form has not been timed yet.

The first cut drew 0.317 uA at tt and 0.530 uA at ff_hot while calibrating on the 256-clock netlist. The divided state clock brings the 8-clock netlist to 0.255 uA at tt, inside the plan's 0.3 uA, but that build runs a larger share of its time in sample stages than the 128-clock one, and ff_hot has not been run on the present netlist, so the calibrating current at ff_hot stays open.
