# Oscillator ran at 3.2 MHz

The first tank used two 67 x 67 um MIM capacitors a phase, meant as 45 pF each. A plain ngspice run of oscillator, coils (14 uH and 56 uH) and pump at 200 mV and tt oscillated at 3.2 MHz.

Cause: at 2 fF/um2 a 67 um square is 9 pF, not 45 pF, so the tank was 18 pF instead of 90 pF.

Fix: four 106 x 106 um capacitors (22.5 pF each) a phase. With 90 pF the frequency fell to 1.7 MHz, because the pump adds about 34 pF a phase, so the coils were lowered to 10 uH and 40 uH (the same ratio of 4). The run then gave 2.1 to 2.2 MHz over tt, ss_cold and ff_hot.
