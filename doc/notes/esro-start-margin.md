# Start at ss_cold with little margin

With 120 um of native device a side, osc_start found a start voltage of 102.6 mV at tt but 144.1 mV at ss_cold (signoff sim, osc_start bench), 6 mV inside the specification's 150 mV.

Cause: at ss and 0 C the native device carries 3.1 uA/um at 0.2 V against 4.9 uA/um at tt (sizing tables), so gm at 150 mV was too close to the gain condition of the loaded oscillator, whose coil losses and start-up pump load do not scale with the corner.

Fix: 160 um a side (two 80 um fingers). In plain ngspice trials at ss_cold with the seeded kick, 160 um started at 130 mV within 27 us, while 120 um did not start at 140 mV. The input power at 200 mV rises in proportion, which the budget of 300 uW at tt allows.
