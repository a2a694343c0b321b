# cal_fsm flips its latches unless its clock edges are resolved

The first runs of bench/fsm_supply.sp used `.options klu method=gear` and let ngspice choose steps of up to 1 us between clock edges. At tt and VOUT = 1.5 V, LOCK rose 1.8 us after PGOOD, because the master latch of the count_1 flip-flop (xdfrtp_1_73) jumped to its other state in one 0.8 ns step while its own clock held it closed. A 20 ns step limit, the sparse solver and `reltol=3e-3` kept the fault. Backward Euler (`method=gear maxord=1`) kept the latches but cost 4.7 CPU-seconds a microsecond, about 65 CPU-minutes for one calibration of the 256-clock netlist.

The bench now uses the trapezoidal rule with no step limit, as the system bench does (doc/notes/fsm-integration-method.md). The clock reference is a repeating PWL with points 0.5 ns apart through the first 3 ns of each 1 ns edge, and the PGOOD and CMP steps carry the same points. The points are breakpoints, so the solver cannot step over the flip-flops' internal races at the edge. One 835 us calibration of the 256-clock netlist, run by hand with ngspice-45 on one thread, cost the following.

| Corner | VOUT | CPU time | Points a clock | Sequence |
|---|---|---|---|---|
| tt | 1.5 V | 660 s | 89 | as the RTL, to the clock |
| ss_cold | 0.9 V | 1202 s | 97 | out of order, see below |
| ff_hot | 1.95 V | 730 s | 95 | as the RTL, to the clock |

The points cover the gated clock only while it follows CLK within 3 ns. At ss, 0 C and 0.9 V the gated clock from dlclkp_1 crosses mid-supply 45 to 65 ns after the reference edge and takes about 100 ns to rise, and the solver stepped 28 ns and then 111 ns across it. The count went from 60 to 63 at 346.3 us and from 248 to 251 at 532.3 us. In both cases count_1 took a 1 while its D input had been 0 for 900 ns before the edge. It changed in the same 111 ns step in which count_0's output rose, and count_0 feeds count_1's D through xnor2_1_26 and nor2_1_27. The trial window was four clocks short, the read came before the bench's CMP fell, and the FSM locked at TAP = 2. This is the race that the trapezoidal rule loses with long steps, so the ss_cold run is not taken as the circuit's result. A 350 us rerun at ss_cold with further points 5 ns apart from 5 to 300 ns after each rising edge stepped 0.83 ns across the gated clock and counted 60 to 61 at that edge, with every count correct through 350 us. It took 352 points a clock and 1036 CPU-seconds, about 41 CPU-minutes for a whole calibration. The whole calibration and the low-VOUT sweep at ss_cold still have to be run with those points. The system bench uses the same clock reference and can lose the same race wherever its VOUT is near 0.9 V at ss_cold.

## Points in bench/fsm_supply.py

The bench keeps the 0.5 ns points through the first 3 ns of every clock edge and of the PGOOD and comparator steps. Below 1.2 V it also puts points 5 ns apart from 10 to 300 ns after every rising clock edge from the PGOOD step to three periods after the RTL's LOCK, where both gated clocks (the tick and the state clock, both from CLK) can rise late and slowly. The clock reference is written out for the whole run instead of repeating, so that the quiet periods before PGOOD and after LOCK carry no extra points. The 128-clock run at 0.86 V at ss_cold used the earlier form, with points out to 400 ns after every rising edge of the whole run.
