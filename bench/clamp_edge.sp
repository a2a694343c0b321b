clamp_edge: clamp alone at start-up from zero charge, fed by the pump's Thevenin model

.param vdd=0.2 vout=1.5
.param open_circuit=5 rpump=650k iload=0.1u

* 13-stage pump as 5 V behind 650 kohm, once with a 1 us edge and once ramped at 0.1 V/us
vstep srcstep 0 pwl(0 0 1u {open_circuit})
rstep srcstep vstep 650k
cstep vstep 0 22p
istep vstep 0 {iload}
xstep vstep 0 clamp

vramp srcramp 0 pwl(0 0 {open_circuit * 10u} {open_circuit})
rramp srcramp vramp 650k
cramp vramp 0 22p
iramp vramp 0 {iload}
xramp vramp 0 clamp

* keeps the corner parameters in use
vvin vin 0 {vdd}
rvin vin 0 1meg
vnominal nominal 0 {vout}
rnominal nominal 0 1meg

.control
set num_threads=1
save v(vstep) v(vramp)
tran 20n 150u uic

* with the clamp removed, the step passes 1.6 V at 6.1 us and the ramp at 29 us
meas tran stepmax max v(vstep)
meas tran step10 find v(vstep) at=10u
meas tran stepend find v(vstep) at=150u
meas tran rampmax max v(vramp)
meas tran ramp40 find v(vramp) at=40u
meas tran rampend find v(vramp) at=150u
echo "step_max_v = $&stepmax"
echo "step_10us_v = $&step10"
echo "step_end_v = $&stepend"
echo "ramp_max_v = $&rampmax"
echo "ramp_40us_v = $&ramp40"
echo "ramp_end_v = $&rampend"
.endc
.end
