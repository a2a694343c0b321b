# Start kick breakpoints

The start kick was a trrandom current with 5 ns steps, sized from a .noise run integrated to 100 MHz. ngspice sets a breakpoint at every step of a trrandom source for the whole run, so a 100 us run of the tap-step bench took 88 781 time points and 53 s, against 16 257 points and 14 s with 50 ns steps (tt, run by hand on the tap_step deck). The whole-circuit pilot of 50 us took 5.2 CPU-minutes with the 5 ns kick, a forced 10 ns step and the default solver.

The kick now has 50 ns steps and the noise run stops at 10 MHz, so the kick keeps the spectral density of the core's noise over a band five times the oscillator frequency. The system bench also stops its kick after 10 us, as a seeded PWL source that the bench script writes, and solves with KLU. Its 50 us pilot then took 73 s (tt, schematic, `ngspice -b` on the pilot deck).
