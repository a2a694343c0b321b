# cal_fsm on transistors needs Gear integration

The synthesised cal_fsm (SETTLE_CLOCKS = 8, 66 kit cells) was simulated as transistors at ss, 0 C and VOUT = 1.2 V, with a 1 MHz clock, a PGOOD rise and CMP switched from high to low. With ngspice's default trapezoidal integration and a 20 ns step limit, the settling counter stepped backwards (6 to 5) and the first sample came 5 clocks late. A 5 ns step limit made it worse, and the counter stuck at 1. The same netlist in Icarus with the kit's functional cell models matched the RTL on every clock, and a 1 ns step limit gave the right count at 212 CPU seconds for 30 us, so the errors are numerical ringing of the trapezoidal rule on the flip-flops' internal nodes.

With `.option method=gear` and a 20 ns step limit, every output matched the RTL at each of 140 clocks, at 1.2 V and at 0.9 V. Every deck that carries the FSM as transistors must set method=gear.
