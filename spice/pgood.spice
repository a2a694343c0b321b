* power-good detector referenced to the threshold difference of nfet_01v8 and nfet_01v8_lvt
.subckt pgood VOUT PGOOD VSS

* input filter, about 2 us at 1.2 V against the 4 MHz ripple
xrf VS VSS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf VS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* divider, 10 equal lvt diodes with body to source (isolated p-well)
* each drop is 0.1 V at the falling threshold, where nfet_01v8_lvt L=1 passes 0.9 / 8.4 / 114 pA/um (ss / tt / ff),
* so the diodes settle in milliseconds. The caps across them hold the ratio meanwhile.
xd10 VS VS N9 N9 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd9 N9 N9 N8 N8 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd8 N8 N8 N7 N7 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd7 N7 N7 N6 N6 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd6 N6 N6 N5 N5 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd5 N5 N5 N4 N4 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd4 N4 N4 N3 N3 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd3 N3 N3 N2 N2 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd2 N2 N2 N1 N1 sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc10 VS N9 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 N9 N8 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 N8 N7 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 N7 N6 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 N6 N5 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 N5 N4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 N4 N3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 N3 N2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 N2 N1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* the pair's gates add about 0.2 pF to ground on N5 and N4 (cgg 14 fF/um at L=4), so the capacitive
* ratio would differ from the diodes' ratio and the thresholds would depend on VOUT's history.
* caps from VS of alpha / (1 - alpha) times that load restore it (alpha = 1/2 and 2/5)
xcc5 VS N5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcc4 VS N4 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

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
* tail at the full bias current, so X slews fast enough near the trip at ss_cold
xt S BN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair: trips where one divider drop equals the threshold difference,
* 0.086 / 0.089 / 0.089 V (ss / tt / ff) at 0.1 nA/um and L=1; the L=4 pair adds about 12 mV of body effect
* W*L = 64 um2 against mismatch, gm/id 27 to 30 /V in subthreshold
xa X N5 S VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb Y N4 S VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror on the lvt side, so X is pulled to VC whenever the pair is starved and PGOOD stays low.
* L=0.5 keeps |vgs| at 0.67 V (ss, 0.1 nA/um) against 0.73 V at L=1, for 0.2 V of pair headroom at VC = 0.93 V
xp3 Y Y VC VC sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp4 X Y VC VC sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* hysteresis: while PGOOD is low, xp6 adds to the mirror's output, so the pair trips at a drop
* n Vt ln(1 + 16/32) larger than where it falls. Switching it on the mirror side leaves the divider unloaded
xp6 SH Y VC VC sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp6s X PGOOD SH VC sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ties the mirror gate to its supply at high frequency
xcy Y VC sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* while VOUT ramps faster than the starved pair can pull Y down, the mirror is off. X carries
* more capacitance to VC than Y, so it stays above Y and the second stage off, and PGOOD stays low
xcx X VC sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* second stage: a quarter of the mirror device against a sink of the same share of the bias,
* balanced where X = Y. Its gain keeps the trip point off the Schmitt trigger's supply-dependent thresholds
xp5 Z X VC VC sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn5 Z BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds Z low against the drain junction of xp5 while VOUT ramps and the bias is still off
xcz Z VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output: Schmitt trigger from VOUT, PGOODB high while Z is low
xs1p SP Z VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p PGOODB Z SP VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p SP PGOODB VSS VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1n SN Z VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n PGOODB Z SN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n SN PGOODB VOUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n PGOOD PGOODB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p PGOOD PGOODB VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cwvs VS VSS 2f
cwn5 N5 VSS 2f
cwn4 N4 VSS 2f
cws S VSS 2f
cwsh SH VSS 2f
cwvc VC VSS 2f
cwx X VSS 2f
cwy Y VSS 2f
cwz Z VSS 2f
cwsp SP VSS 2f
cwsn SN VSS 2f
cwpgoodb PGOODB VSS 2f
cwpgood PGOOD VSS 2f
.ends pgood
