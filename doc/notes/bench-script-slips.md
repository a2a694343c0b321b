# Bench script slips

The clamp_taps deck wrote its waveforms with `wrdata osc_tap$code.txt`, which ngspice reads as the variable `code.txt`, so every run failed with "no such variable" and the clamp row had no figure in the first whole sign-off run. The name is now written `osc_tap{$code}.txt`.

The tap_step script took the 0.5 % settling time on a cycle-smoothed record whose first point lay a few nanoseconds after the step, and its settling function refused a step outside the record. The smoothed record now starts one oscillator cycle before the step (tt, signoff sim: 181 us from 13 to 11 stages, 21 us back).

## FSM bench ended before the model's table was through
With the model's 44 table cases added to the FSM bench, the CI run of c348862 read fsm.failures = 1: the testbench's one fixed simulated-time bound (20 lock times) ran out at 35.5 ms, during the table. The bound now restarts with every finished case, so a case that never locks still ends the bench, whatever the table's length (commit 78fcc05; 56 cases and 0 failures, and 44 failures with the early-lock fault).
