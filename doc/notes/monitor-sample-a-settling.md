# Sample A taken on an unsettled sense filter

The monitor bench gives 3 wrong decisions at ff_rc_high (ff, 70 C, resistors and capacitors high, VOUT at 1.8675 V), against none at ff_hot, ff_hot_low, ss_rc_low and ss_cold (`signoff sim bench/crossing.toml monitor --corner ff_rc_high --samples 0`, commit 9256706, schematic). The wrong decisions come at 125 mV of ripple, on strobes where B must read below A.

A scratch copy of that run's deck, with the same ngspice settings, printed HB - HA at each strobe and saved the filter node F (it is not a bench of the project). It gave the same 3 wrong decisions, at 124, 132 and 248 us. At 125 mV of ripple HB - HA is -13.1 mV at 124 us against -27.8 mV at ff_hot, and -6.2 mV at 248 us against -22.9 mV. While B tracks at the first early level (66 us), the imbalance is +36.6 mV against +21.5 mV. Two more runs of the copy, made without signoff's ngspice settings, put one of R and C high and the other low. Both gave -20.5 to -21.0 mV at 124 us and -14.4 to -15.3 mV at 248 us, between the two corners, so R and C count about equally. R high with C low also gave 2 wrong decisions. That points to the filter's time constant, not to a capacitor ratio.

## Cause

When RST falls at 32 us, both dividers connect to F and draw their charge from the filter capacitor, and F dips by about 100 mV. F recovers with the filter's time constant, 3.7 us at ff_rc_high and 2.2 us at ff_hot. SMPA closes at 36 us, only 4 us later, when F is still 41 mV (2.2 %) low at ff_rc_high and 20 mV (1.1 %) low at ff_hot. A holds that low value. B tracks for much longer and settles. The error adds to the abort step and subtracts from the acceptance margin (1.2 to 1.35 % of HA), which were sized from a DC sweep of the divider. At ff_rc_high the margin left is too small for the comparator while its supply carries 125 mV of ripple.

## Fix, not done yet

A must close only after F has recovered, at least 7 filter time constants (about 26 us at ff_rc_high) after RST falls. That takes a longer sample stage (HOLD_CLOCKS) in the FSM, or a precharge of the divider top plates from VOUT during RST, so that the filter supplies only the difference. The margin must then be checked again at every corner, with R and C at both ends.
