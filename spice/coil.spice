* lumped off-core coil, series loss for the quality factor at f0
.subckt coil A B inductance=10u quality=8 f0=2meg
L1 A mid {inductance}
R1 mid B {6.2832*f0*inductance/quality}
.ends coil
