* power-good detector referenced to the threshold difference of nfet_01v8 and nfet_01v8_lvt
.subckt pgood VOUT PGOOD VSS

* input filter, about 2 us at 1.2 V against the 4 MHz ripple
xrf VS VSS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf VS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* divider, 12 equal lvt diodes with body to source (isolated p-well)
* each drop is 0.1 V at the rising threshold, where nfet_01v8_lvt L=1 passes 0.9 / 8.4 / 114 pA/um (ss / tt / ff),
* so the diodes settle in milliseconds. The caps across them hold the ratio meanwhile and swamp the pair gates.
xd12 VS VS N11 N11 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd11 N11 N11 N10 N10 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd10 N10 N10 N9 N9 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd9 N9 N9 N8 N8 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd8 N8 N8 N7 N7 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd7 N7 N7 N6 N6 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd6 N6 N6 N5 N5 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd5 N5 N5 N4 N4 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd4 N4 N4 N3 N3 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd3 N3 N3 N2 N2 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd2 N2 N2 N1 N1 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc12 VS N11 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc11 N11 N10 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc10 N10 N9 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc9 N9 N8 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc8 N8 N7 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc7 N7 N6 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc6 N6 N5 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc5 N5 N4 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc4 N4 N3 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc3 N3 N2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 N2 N1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* pair gate load compensation
* The gates of xa and xh load N5 and xb loads N4 (roughly 140 and 120 fF), which pulls the capacitive ratio up to
* 30 % below the diodes' at ss_cold. Caps from VS of about alpha / (1 - alpha) times that load keep both ratios equal,
* so the pA diodes never restore a ratio and the thresholds do not depend on VOUT's history. Trimmed on pgood_dip
* and scaled with the pair's gate area since.
xcc5 VS N5 sky130_fd_pr__cap_mim_m3_1 w=9.07 l=9.07
xcc4 VS N4 sky130_fd_pr__cap_mim_m3_1 w=6.61 l=6.61

* tail bias, long lvt channel in strong inversion: 20 to 31 nA at 1.5 V from ss to ff,
* where a subthreshold source would spread a hundredfold
xrb1 R1 VSS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb2 R2 VSS R1 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb3 R3 VSS R2 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb4 R4 VSS R3 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb5 R5 VSS R4 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb6 R6 VSS R5 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb7 R7 VSS R6 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb8 R8 VSS R7 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb9 R9 VSS R8 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb10 R10 VSS R9 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb11 R11 VSS R10 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb12 R12 VSS R11 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb13 R13 VSS R12 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb14 R14 VSS R13 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb15 R15 VSS R14 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb16 R16 VSS R15 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb17 R17 VSS R16 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb18 R18 VSS R17 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb19 R19 VSS R18 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb20 R20 VSS R19 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb21 R21 VSS R20 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb22 R22 VSS R21 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb23 R23 VSS R22 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb24 BN VSS R23 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the bias current
xt S BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair: trips where one divider drop equals the threshold difference,
* 0.086 / 0.089 / 0.089 V (ss / tt / ff) at 0.1 nA/um and L=1; the L=4 pair adds about 12 mV of body effect
* xa is 25 um wide so that xh adds the hysteresis below. xb is 12 % wider than xa, which raises the trip
* drop by about 4 mV and the rise by 20 to 75 mV (ss_cold to ff_hot), to keep the fall above 0.9 V at the low-rise seeds.
xa Y N5 S VSS sky130_fd_pr__nfet_01v8 w=25 l=4 ad=7.25 as=7.25 pd=50.58 ps=50.58
xb X N4 S VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58

* hysteresis: PGOOD high widens the xa side from 25 to 32.3 um, which lowers the trip drop by n*UT*ln(32.3/25),
* about 9 mV at gm/id 28 /V, while the divider stays unswitched; minimum switches, since they carry part of a 10 to 15 nA tail
xh Y N5 H VSS sky130_fd_pr__nfet_01v8 w=7.3 l=4 ad=2.117 as=2.117 pd=15.18 ps=15.18
xhs H PGOOD H2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhf H2 E S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply floor
* E holds xhf on while the hvt pull-up outruns xeb, a copy of the bias at 0.16 of xbn's current. The hvt passes
* 0.75 nA/um at 0.9 V (ss, L=1) against 7 at 1.0 V, so at ss_cold E falls near 0.95 V, the hysteresis goes
* and PGOOD falls there whatever the pair's offset; at tt and ff_hot the floor sits below the falling threshold.
xep E VSS VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeb E BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=4 ad=0.1885 as=0.1885 pd=2.58 ps=2.58

* mirror, |vgs| 0.65 V at 0.1 nA/um (taken at L=1) leaves the pair 0.2 V at VOUT = 0.88 V
* W*L = 64 um2 at the same W/L, since the mirror's threshold mismatch set most of the rise spread
xp3 Y Y VOUT VOUT sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp4 X Y VOUT VOUT sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* the cap from PGOOD kicks X at each edge, so the output holds through the ripple until the slow
* hysteresis branch has moved X
xcx PGOOD X sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* ties the mirror gate to VOUT at the ripple frequency, so the ripple does not rectify in the mirror
xcy Y VOUT sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output, sized so that PGOOD stays low while VOUT is below the thresholds of the logic
* xi1n is long because X crosses the first inverter's threshold slowly. At L=1 it drew about 2 uA from VOUT
* for tens of microseconds before each rising edge (ff_hot), which moved VOUT through a 10 kohm source.
xi1n PGOODB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p PGOODB X VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n PGOOD PGOODB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p PGOOD PGOODB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local decoupling, so that the output edges draw their charge from here and not through VOUT's source resistance
xcd VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* wire load
cwvs VS VSS 2f
cwn5 N5 VSS 2f
cwn4 N4 VSS 2f
cwh H VSS 2f
cwh2 H2 VSS 2f
cwe E VSS 2f
cws S VSS 2f
cwx X VSS 2f
cwy Y VSS 2f
cwpgoodb PGOODB VSS 2f
cwpgood PGOOD VSS 2f
.ends pgood
