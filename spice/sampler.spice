* sampler: filtered VOUT, capacitive divider and two hold capacitors

.subckt sampler VOUT RST SMPA SMPB HA HB VSS

* sense filter
* 130 um of high_po is about 135 kohm and 100 x 100 um of mim about 20 pF, so tau is 2.7 us at tt
* and stays above 2 us at ff_hot with resistors and capacitors low
xrf VOUT F VSS sky130_fd_pr__res_high_po_0p35 l=130
xcf F VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* divider top plate
* pfet_01v8 ss L=0.15 gives 1.57 uA/um at vgs 0.9, so W=1 charges the 0.5 pF series divider in under 0.5 us
xtop T RST F VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet_01v8 ff L=0.5 leaks 1.8 pA/um at vgs 0, where L=0.15 leaks 8.6 pA/um
xtopclr T RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1 T D sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* divider clear
xdclr D RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold switches
* the hold sits near VOUT/2, so at 0.9 V the switch has about 0.45 V of drive. nfet_01v8_lvt ss L=0.5
* carries 0.010 to 0.15 uA/um at vgs 0.4 to 0.5, far more than nfet_01v8 (7e-4 to 0.012 uA/um),
* and L=0.5 beats L=0.15 there. At ff it leaks 13 pA/um at vgs 0, which is why W stays at 1.
xsa D SMPA HA VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb D SMPB HB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitors
xcha HA VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xchb HB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire load
cwf F VSS 5f
cwt T VSS 3f
cwd D VSS 4f
cwha HA VSS 4f
cwhb HB VSS 4f

.ends sampler
