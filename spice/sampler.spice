* sampler: filtered VOUT sampled onto two capacitive dividers

.subckt sampler VOUT RST SMPA SMPB MARGIN HA HB VSS

* sense filter
* 130 um of high_po is about 135 kohm and 100 x 100 um of mim about 20 pF, so tau is 2.7 us at tt
* and stays above 2 us at ff_hot with resistors and capacitors low
xrf VOUT F VSS sky130_fd_pr__res_high_po_0p35 l=130
xcf F VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* select and clear logic
* each clear line is a single gate that stays low while its hold holds. A stack of RST and select
* devices let the RST edge pull its middle node below ground, and the held node leaked through it.
xinvrp RSTB RST VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvrn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvap SMPAB SMPA VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvan SMPAB SMPA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvbp SMPBB SMPB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvbn SMPBB SMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnorap NORA RSTB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnoraq CLRA SMPAB NORA VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnoran CLRA RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnoram CLRA SMPAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnorbp NORB RSTB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnorbq CLRB SMPBB NORB VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnorbn CLRB RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnorbm CLRB SMPBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* divider A
* The select switch is the only path that sets the floating top plate while HA holds, so it is
* hvt. pfet_01v8_hvt leaks 0.37 pA/um at ff against 760 pA/um for pfet_01v8 at L=0.15, and
* still gives 0.18 uA/um at vgs 0.9 (ss).
xtopa MA RST F VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsela TA SMPAB MA VOUT sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1a TA HA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcha HA VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* nfet_01v8 ff L=0.5 leaks 1.8 pA/um at vgs 0, where L=0.15 leaks 8.6 pA/um
xclrta TA CLRA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclrha HA CLRA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* divider B
xtopb MB RST F VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselb TB SMPBB MB VOUT sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1b TB HB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xchb HB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xclrtb TB CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclrhb HB CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* divider B imbalance
* XCUB lifts B's ratio above A's while B tracks, by 2.8 to 3.5 % over corners (the abort step).
* MARGIN adds XCMB and takes B's ratio 1.2 to 1.35 % below A's (the acceptance margin), which is
* above the comparator's worst offset over 20 seeds (5.1 mV at ff_hot, 0.9 % of HA at 0.9 V) and
* the ripple left after the filter. Sizes from a DC sweep of the divider at each corner. XCMB's
* bottom plate is cleared with B, held on HB while MARGIN is low and on VSS while it is high, so
* the switch moves no charge onto HB as long as MARGIN changes only during a clear.
xcub TB HB sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcmb HB DM sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xswm DM MARGIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclrm DM CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* DM is tied to HB while MARGIN is low. Left floating on its junctions it was pulled below ground
* with HB and took the solver to 14 Newton iterations a time point in the whole circuit.
xinvmp MARGINB MARGIN VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvmn MARGINB MARGIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtiem DM MARGINB HB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load
cwf F VSS 5f
cwma MA VSS 2f
cwmb MB VSS 2f
cwsa SMPAB VSS 2f
cwsb SMPBB VSS 2f
cwrst RSTB VSS 2f
cwca CLRA VSS 2f
cwcb CLRB VSS 2f
cwta TA VSS 3f
cwtb TB VSS 3f
cwha HA VSS 4f
cwhb HB VSS 4f
cwdm DM VSS 2f
cwmarginb MARGINB VSS 2f

.ends sampler
