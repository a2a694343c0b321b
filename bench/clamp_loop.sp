clamp_loop: clamp loop gain at its conducting point, broken at VOUT

.param vdd=0.2 vout=1.5
.param open_circuit=5 rpump=650k iload=0.1u

* pump as its Norton equivalent, reservoir, load capacitance and load current
ipump 0 vnet {open_circuit/rpump}
rpump vnet 0 {rpump}
creservoir vnet 0 2p
cload vnet 0 20p
iload vnet 0 {iload}

* series injection between the pump side and the clamp pin. The clamp is a one-port here,
* so -v(vnet)/v(vclamp) is the loop gain of the node.
vinject vclamp vnet dc 0 ac 1
xdut vclamp 0 clamp

* keeps the corner parameters in use
vvin vin 0 {vdd}
rvin vin 0 1meg
vnominal nominal 0 {vout}
rnominal nominal 0 1meg

.control
set num_threads=1
save v(vnet) v(vclamp) i(vinject)
op
let iclamp_ua = -1e6 * i(vinject)
let vclamp_v = v(vclamp)
echo "vclamp_v = $&vclamp_v"
echo "iclamp_ua = $&iclamp_ua"
ac dec 40 1 100meg
let loop_gain = -v(vnet) / v(vclamp)
wrdata clamp_loop.txt loop_gain
.endc
.end
