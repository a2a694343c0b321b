* comparator: strongarm latch and nand set-reset latch, supplied from VOUT

.subckt comparator VOUT INP INN CLK OUT VSS

* tail
* a long tail keeps the pair in moderate inversion during integration at every supply. nfet_01v8 L=4
* gives 3.5 uA/um at 0.9 V (ss) and 26 uA/um at 1.8 V (ff), so W=0.42 sinks 1.5 to 12 uA.
xtail TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
* inputs sit near VOUT/2, 0.45 V at 0.9 V. nfet_01v8_lvt ss L=1 gives 0.013 to 0.19 uA/um at vgs
* 0.4 to 0.5 with gm/ID of 24 to 29, so W=10 still discharges P and Q in tens of ns. W*L sets the
* offset.
xinp P INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinn Q INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cross-coupled pair
* lvt L=0.5 keeps the latch regenerating at 0.9 V (0.15 uA/um at vgs 0.5, ss)
xlatn X Y P VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatm Y X Q VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8 ss needs L=0.15 at 0.9 V, 1.57 uA/um against 0.018 uA/um at L=0.5
xlatp X Y VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatq Y X VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* the tail node is precharged too, so the input pair stays off and its gate charge cannot move
* between the hold capacitors while they hold. Left floating, it drifted with the inputs and moved a
* held sample by about 2 mV.
xprt TAIL CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprx X CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpry Y CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprp P CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprq Q CLK VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* latch buffers
* identical inverters load X and Y the same way whatever the latch holds. A nand latch on X and Y
* gave 5 mV of offset that followed the previous decision.
xbxp XB X VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbxn XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbyp YB Y VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbyn YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set-reset latch
* XB rises when INP is above INN and sets HELD
xnsp NS YB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnsq HELD HELDB NS VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnsn HELD YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnsm HELD HELDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnrp NR XB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnrq HELDB HELD NR VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnrn HELDB XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnrm HELDB HELD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output inverter
xoutp OUT HELDB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xoutn OUT HELDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load
cwtail TAIL VSS 3f
cwp P VSS 2f
cwq Q VSS 2f
cwx X VSS 2f
cwy Y VSS 2f
cwxb XB VSS 1f
cwyb YB VSS 1f
cwheld HELD VSS 1f
cwheldb HELDB VSS 2f
.ends comparator
