# Bench script slips

The clamp_taps deck wrote its waveforms with `wrdata osc_tap$code.txt`, which ngspice reads as the variable `code.txt`, so every run failed with "no such variable" and the clamp row had no figure in the first whole sign-off run. The name is now written `osc_tap{$code}.txt`.

The tap_step script took the 0.5 % settling time on a cycle-smoothed record whose first point lay a few nanoseconds after the step, and its settling function refused a step outside the record. The smoothed record now starts one oscillator cycle before the step (tt, signoff sim: 181 us from 13 to 11 stages, 21 us back).
