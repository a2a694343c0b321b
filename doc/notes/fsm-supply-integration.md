# cal_fsm flips its latches under second-order Gear with long steps

The first runs of bench/fsm_supply.sp used `.options klu method=gear` and a time step of 1 us, so that ngspice chose its own steps between the clock edges. At tt and VOUT = 1.5 V, LOCK rose 1.8 us after PGOOD, on the second falling edge of the clock. The saved nodes of the count_1 flip-flop (xdfrtp_1_73) show its master latch (a_543_47#) falling from 1.50 V to 0.09 V in one 0.8 ns step at 22.003 us, while its own clock nodes still held the master closed (a_27_47# at 0 V, a_193_47# at 1.5 V). No physical path can do that, so the solver jumped to the latch's other state. At ss_cold and 0.9 V the same setting counted the first settling window correctly for about 45 us and then took sample A at 66.7 us instead of 277.5 us.

The fault stayed with a 20 ns step limit and with the sparse solver in place of KLU. `reltol=3e-3` made it worse at ss_cold (CMPCLK at 25.7 us, LOCK and TAP = 0 at 58.7 us). The trapezoidal rule with a 1 ns step limit, Gear with `reltol=1e-4`, and Gear with `maxord=1` (backward Euler) each gave no early lock over the first 40 us at tt. The bench now uses `method=gear maxord=1` with no step limit. It is correct but slow. A 95 us calibration of the SETTLE_CLOCKS = 8 netlist at ss_cold and 0.9 V took 92 points a clock and 7.4 CPU-minutes (4.7 CPU-seconds a microsecond, against 0.6 for the faulty setting), which puts one 835 us calibration of the 256-clock netlist near 65 CPU-minutes. The trapezoidal run with a 1 ns limit costs about 6 CPU-seconds a microsecond. A faster setting that keeps the latches must still be found. Until then, a level that ends at the wrong tap or out of sequence must first be rerun with `reltol=1e-4` to rule out the solver.
