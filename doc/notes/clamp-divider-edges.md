# Clamp divider reads low during edges

The clamp compares one drop of a 20-diode lvt divider (N5 - N4) with the threshold difference of nfet_01v8 and nfet_01v8_lvt. With bare diodes, a ramp of VOUT through 650 kohm gave a drop of 0.041 V after 30 us at tt, against 0.075 V at DC, and the clamp let VOUT run to 2.9 V. The diodes carry pA at ss_cold and take milliseconds to set the ratio, and the pair gates (W = 192 um, L = 1.3 um) load N4 and N5 with about 0.4 pF each, so during an edge the division is capacitive and wrong.

Fix, in part: a 30 x 30 um MIM cap across every diode, a smaller one (27 x 27 um) across the fifth, and 10 x 10 um caps from VOUT to N4 and N5. The drop during a 1.5 V ramp is then 0.068 to 0.069 V after 30 us and 0.073 to 0.080 V after 290 us at the three corners, against 0.075 V. The cap trim depends on the pair's gate capacitance, which moves with bias, so it is not a full cure.

That trim put N4 and N5 above their DC share at ss_cold, where the divider then took milliseconds to walk back and the trip crept through the clamp_taps hold. The caps were retrimmed to divide in the DC ratio at ss_cold: 30 x 30 um across the fifth diode as across the others, and 6.7 x 6.7 um and 8.4 x 8.4 um from VOUT to N4 and N5 (design note "clamp_taps: VOUT still creeps at the end of the hold at ss_cold").
