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

* core supply filter. The bias, pair and mirror run from VC, so the pump ripple on VOUT
* neither modulates the tail nor couples into X while the pair is balanced.
* about 0.35 Mohm at 1.2 V (lvt, W/L = 0.042), 1.1 us with 3.2 pF, 12 mV drop at 35 nA
xrc VC VSS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc VC VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* tail bias, long lvt channel in strong inversion: 20 to 31 nA at 1.5 V from ss to ff,
* where a subthreshold source would spread a hundredfold
xrb1 R1 VSS VC VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb2 R2 VSS R1 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb3 R3 VSS R2 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb4 R4 VSS R3 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb5 R5 VSS R4 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb6 R6 VSS R5 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb7 R7 VSS R6 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb8 R8 VSS R7 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb9 R9 VSS R8 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb10 R10 VSS R9 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb11 R11 VSS R10 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb12 R12 VSS R11 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb13 R13 VSS R12 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb14 R14 VSS R13 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb15 R15 VSS R14 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb16 R16 VSS R15 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb17 R17 VSS R16 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb18 R18 VSS R17 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb19 R19 VSS R18 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb20 R20 VSS R19 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb21 R21 VSS R20 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb22 R22 VSS R21 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb23 R23 VSS R22 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrb24 BN VSS R23 VC sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half the bias current
xt S BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair: trips where one divider drop equals the threshold difference,
* 0.086 / 0.089 / 0.089 V (ss / tt / ff) at 0.1 nA/um and L=1; the L=4 pair adds about 12 mV of body effect
* W*L = 64 um2 against mismatch, gm/id 27 to 30 /V in subthreshold
xa Y N5 S VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb X N4 S VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* hysteresis: PGOOD high joins xh to xa, so the pair trips at a smaller drop. The divider itself
* is never switched, so its capacitors keep the charge that its diodes set, whatever PGOOD did before.
* xh adds about 130 mV at tt and 170 mV at ss_cold to the 94 and 176 mV that the Schmitt trigger
* and the pair's low-supply operating point give (pgood bench, nominal runs)
xh Y N5 SH VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhs SH PGOOD S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummy of xh on N4, always off, so both pair gates load the divider alike during a ramp
xhd X N4 SHD VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhds SHD VSS S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror, |vgs| 0.65 V at 0.1 nA/um and L=1 leaves the pair 0.2 V at VOUT = 0.88 V
xp3 Y Y VC VC sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp4 X Y VC VC sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ties the mirror gate to its supply at high frequency
xcy Y VC sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output: Schmitt trigger from VOUT. X is ripple-free, but the trigger's own thresholds move
* with VOUT, so its hysteresis must exceed that movement while X slews on a few nA.
* weak nfets as before keep PGOODB high, and PGOOD low, while VOUT is below the logic's thresholds
xs1p SP X VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p PGOODB X SP VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p SP PGOODB VSS VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n SN X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n PGOODB X SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n SN PGOODB VOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n PGOOD PGOODB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p PGOOD PGOODB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cwvs VS VSS 2f
cwn5 N5 VSS 2f
cwn4 N4 VSS 2f
cws S VSS 2f
cwsh SH VSS 2f
cwshd SHD VSS 2f
cwvc VC VSS 2f
cwx X VSS 2f
cwy Y VSS 2f
cwsp SP VSS 2f
cwsn SN VSS 2f
cwpgoodb PGOODB VSS 2f
cwpgood PGOOD VSS 2f
.ends pgood
