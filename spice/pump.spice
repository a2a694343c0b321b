.subckt pump VIN PHA PHB BYP0 BYP1 BYP2 VOUT VSS

* diodes, L = 0.9, tapered so that Isat stays near 0.3 uA at tt with the source-bulk
* voltage of each node at VOUT = 1.5 V (0.27 uA/um at vsb = 0, one e-fold per 0.24 V);
* the bottom stays narrow because ff_hot leaks 0.95 uA/um at vsb = 0 in reverse
XD1 VIN VIN N1 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 N1 N1 N2 VSS sky130_fd_pr__nfet_03v3_nvt w=6 l=0.9 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD3 N2 N2 N3 VSS sky130_fd_pr__nfet_03v3_nvt w=9 l=0.9 ad=2.61 as=2.61 pd=18.58 ps=18.58
XD4 N3 N3 N4 VSS sky130_fd_pr__nfet_03v3_nvt w=14 l=0.9 ad=4.06 as=4.06 pd=28.58 ps=28.58
XD5 N4 N4 N5 VSS sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.80 as=5.80 pd=40.58 ps=40.58
XD6 N5 N5 N6 VSS sky130_fd_pr__nfet_03v3_nvt w=30 l=0.9 ad=8.70 as=8.70 pd=60.58 ps=60.58
XD7 N6 N6 N7 VSS sky130_fd_pr__nfet_03v3_nvt w=45 l=0.9 ad=13.05 as=13.05 pd=90.58 ps=90.58
XD8 N7 N7 N8 VSS sky130_fd_pr__nfet_03v3_nvt w=65 l=0.9 ad=18.85 as=18.85 pd=130.58 ps=130.58
XD9 N8 N8 N9 VSS sky130_fd_pr__nfet_03v3_nvt w=90 l=0.9 ad=26.10 as=26.10 pd=180.58 ps=180.58
XD10 N9 N9 N10 VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29.00 as=29.00 pd=200.58 ps=200.58
XD11 N10 N10 N11 VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29.00 as=29.00 pd=200.58 ps=200.58
XD12 N11 N11 N12 VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29.00 as=29.00 pd=200.58 ps=200.58
XD13 N12 N12 N13 VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29.00 as=29.00 pd=200.58 ps=200.58
XD14 N13 N13 VOUT VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 ad=29.00 as=29.00 pd=200.58 ps=200.58

* flying capacitors, 70 x 70 um MIM for 10 pF, odd nodes on PHA
XC1 N1 PHA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC2 N2 PHB sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC3 N3 PHA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC4 N4 PHB sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC5 N5 PHA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC6 N6 PHB sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC7 N7 PHA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC8 N8 PHB sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC9 N9 PHA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC10 N10 PHB sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC11 N11 PHA sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC12 N12 PHB sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XC13 N13 PHA sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* output reservoir, 2 pF
XCOUT VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* bypass switches, one node on each phase a pair; 10 um at vgs = 0.7 V is about 200 ohm
* against the 8 kohm of a flying capacitor at 2 MHz
XS1 N1 BYP0 VIN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS2 N2 BYP0 VIN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS3 N3 BYP1 VIN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS4 N4 BYP1 VIN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS5 N5 BYP2 VIN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS6 N6 BYP2 VIN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends pump
