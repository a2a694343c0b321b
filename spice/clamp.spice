* shunt clamp referenced to the threshold difference of nfet_01v8 and nfet_01v8_lvt plus a ptat term
.subckt clamp VOUT VSS

* divider, 20 equal lvt diodes with body to source (isolated p-well)
* each drop is 0.078 to 0.087 V near the trip, where nfet_01v8_lvt L=1 passes about 0.9 / 8 / 110 pA/um
* (ss / tt / ff at 0.1 V), so W=100 keeps the string near 10 nA at 1.55 V and ff_hot.
* The MIM caps set the ratio until the diodes settle, which takes about 5 ms at ss_cold.
xd20 VOUT VOUT N19 N19 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd19 N19 N19 N18 N18 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd18 N18 N18 N17 N17 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd17 N17 N17 N16 N16 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd16 N16 N16 N15 N15 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd15 N15 N15 N14 N14 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd14 N14 N14 N13 N13 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd13 N13 N13 N12 N12 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd12 N12 N12 N11 N11 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd11 N11 N11 N10 N10 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd10 N10 N10 N9 N9 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd9 N9 N9 N8 N8 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd8 N8 N8 N7 N7 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd7 N7 N7 N6 N6 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd6 N6 N6 N5 N5 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd5 N5 N5 N4 N4 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd4 N4 N4 N3 N3 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd3 N3 N3 N2 N2 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd2 N2 N2 N1 N1 sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xd1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
xc20 VOUT N19 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc19 N19 N18 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18 N18 N17 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc17 N17 N16 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 N16 N15 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 N15 N14 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 N14 N13 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 N13 N12 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 N12 N11 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 N11 N10 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 N10 N9 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 N9 N8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 N8 N7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 N7 N6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 N6 N5 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 N5 N4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 N4 N3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 N3 N2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 N2 N1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* caps from VOUT, sized so that the caps alone hold N7 and N5 at their DC share of VOUT against the
* pair's gate charge at ss_cold, where the diodes take milliseconds to settle. xcu7 sets the span
* N7 - N5 and is the sensitive one, since 0.1 um on its side moves VOUT by about 13 mV at 300 us.
xcu7 VOUT N7 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
xcu5 VOUT N5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tail bias, long lvt channels in strong inversion as in the detector, 20 to 31 nA from ss to ff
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

* pair across two drops: the shunt turns on where N7 - N5 equals the threshold difference plus
* n UT ln(K), with K = (Wb / Wa) / (xp4 / xp3) = 6 * 2.35 = 14, about 0.16 V. The ptat term cancels
* the threshold difference's -0.3 mV/K at L=1.8, so the trip moves less than 8 mV from 0 to 70 C.
* weak inversion, ratio sets k
xa Y N7 S VSS sky130_fd_pr__nfet_01v8 w=40 l=1.8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* six times xa
xb X N5 S VSS sky130_fd_pr__nfet_01v8_lvt w=240 l=1.8 ad=69.6 as=69.6 pd=480.58 ps=480.58
* mirror, small so that Y follows VOUT at start-up. At W=8 L=20 the 0.5 pF gates took about 100 us
* to slew 0.9 V on the tail current, and VOUT overshot to 3 V.
* ratio 2.35 into k
xp3 Y Y VOUT VOUT sky130_fd_pr__pfet_01v8 w=4.7 l=5 ad=1.363 as=1.363 pd=9.98 ps=9.98
xp4 X Y VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* shunt, 0.35 / 5.9 uA/um at 0.6 / 0.8 V (tt, L=1), so X needs well under 1 V for 30 uA at ss_cold
xs VOUT X VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Miller cap across the shunt. Without it the pump's 650 kohm and 22 pF add a second low pole and the
* loop rings. It also couples VOUT's rise into X while the tail is off, which turns the shunt on
* early. At 8 x 8 um the start-up peak in clamp_taps reached 1.96 V at ff_hot, while at 9 x 9 um
* VOUT waits near 1.3 V for about 40 us at ss_cold in clamp_edge.
xcc VOUT X sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* edge feed into the bias diode. The tail runs on C dV/dt before the pfet chain is up, so the pair
* holds X down against the Miller cap until VOUT reaches the trip. The pair's ratio k makes the trip
* rise with the tail current, so the feed is kept small (17 x 17 um let VOUT reach 2.2 V at ff_hot).
xcbn VOUT BN sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* wire load
cwn7 N7 VSS 2f
cwn5 N5 VSS 2f
cws S VSS 2f
cwx X VSS 2f
cwy Y VSS 2f
cwbn BN VSS 2f
.ends clamp
