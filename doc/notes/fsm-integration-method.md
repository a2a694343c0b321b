# cal_fsm on transistors needs short steps at the clock edges

The first whole-circuit runs locked about 24 clocks after PGOOD, at TAP = 0, where no calibration can take fewer than three settling windows of 256 clocks. The saved nodes of cal_fsm showed the settling counter's bit 0 (a toggle flip-flop, dfrtp_1 with an inverter from Q to D) holding or changing on the falling clock edge, and the stage register jumping from SETTLE_REFERENCE to an unused code, whose default branch raises LOCK.

The same netlist alone, at 2.0 V with a 1 MHz clock, showed the fault under every setting that lets the solver take steps of a nanosecond or more across an edge: the trapezoidal rule, Gear, `trtol=1`, `chgtol=1e-16`, `xmu=0.3`, `reltol=1e-4`, the sparse solver, a 1 ns step limit, a smooth clock, and 0.5 fF on every internal node of the cells. A 0.1 ns step limit and backward Euler both counted correctly, so the fault is numerical. With steps longer than the few tens of picoseconds between the internal clock phases of a flip-flop, the solver lets the slave latch follow the master through the edge. Backward Euler is not usable for the whole circuit: in a 50 us pilot it took 4.8 times the CPU time of the trapezoidal rule and slowed the rise of VOUT (1.52 V against 1.86 V at 25 us), because it damps the coil and tank.

Fix: the system bench's clock reference is a repeating PWL whose points lie 0.5 ns apart through the first 3 ns of each edge. They are breakpoints, so every edge is resolved, and the oscillator keeps the trapezoidal rule between edges. The FSM alone then counted correctly over 24 clocks with 80 mV of supply ripple, and the whole circuit counted correctly through the first 120 clocks after PGOOD (tt, 160 us, 368 CPU-seconds, run by hand on the system deck). The system bench also refuses a LOCK that comes sooner than three settling windows after PGOOD.
