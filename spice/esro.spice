* enhanced swing ring oscillator core: native pair and phase tanks
.subckt esro VIN LA LB PHA PHB VSS

* native pair, two 80 um fingers a side; L = 0.9 for gm/ID of 8.3 /V at vgs = vds = 0.2 V
* (nfet_03v3_nvt_tt), 4.9 uA/um gives 0.78 mA and 6.5 mS a side at 200 mV; 160 um a side
* is needed to start at ss_cold below 150 mV (120 um started at 144 mV)
XMA LA PHA VSS VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMA2 LA PHA VSS VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMB LB PHB VSS VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMB2 LB PHB VSS VSS sky130_fd_pr__nfet_03v3_nvt w=80 l=0.9 ad=23.2 as=23.2 pd=160.6 ps=160.6

* tank, 4 x 22.5 pF MIM a phase (106 x 106 um each); with the pump it is about
* 120 pF, which with 10 uH + 40 uH sets 2.1 MHz
XCA1 PHA VSS sky130_fd_pr__cap_mim_m3_1 w=106 l=106
XCA2 PHA VSS sky130_fd_pr__cap_mim_m3_1 w=106 l=106
XCA3 PHA VSS sky130_fd_pr__cap_mim_m3_1 w=106 l=106
XCA4 PHA VSS sky130_fd_pr__cap_mim_m3_1 w=106 l=106
XCB1 PHB VSS sky130_fd_pr__cap_mim_m3_1 w=106 l=106
XCB2 PHB VSS sky130_fd_pr__cap_mim_m3_1 w=106 l=106
XCB3 PHB VSS sky130_fd_pr__cap_mim_m3_1 w=106 l=106
XCB4 PHB VSS sky130_fd_pr__cap_mim_m3_1 w=106 l=106

* wire load estimate
CWA LA VSS 0.3p
CWB LB VSS 0.3p
CWPA PHA VSS 0.5p
CWPB PHB VSS 0.5p
.ends esro
