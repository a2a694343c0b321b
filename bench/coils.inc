* generator behind 2 ohm and the four off-core coils
vteg teg 0 pwl(0 0 1u {vdd})
rteg teg VIN 2
xl1a VIN LA coil inductance=10u
xl1b VIN LB coil inductance=10u
xl2a LA PHB coil inductance=40u
xl2b LB PHA coil inductance=40u
