comparator offset by bisection of the differential input

.param vdd=0.2
.param vout=1.5
.param vd=0
.param vcm={0.5*vout}
.param unused={vdd}

* near the offset the latch resolves on the solver's error, so at the default reltol the decision
* followed the 1 ns step and moved the ff_hot offset by 2 mV. reltol=1e-5 makes it independent of
* the step, and the 10 ns step limit lets the step grow once the latch has decided.
.option reltol=1e-5

* supply with the VOUT load
vsupply supply 0 {vout}
rsupply supply vrail 100
cload vrail 0 20p

* inputs through the hold capacitance
vinp inp_src 0 {vcm+vd/2}
rinp inp_src inp 10k
xholdp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
vinn inn_src 0 {vcm-vd/2}
rinn inn_src inn 10k
xholdn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* clock
vclock clock_src 0 pulse(0 {vout} 1u 5n 5n 1u 4u)
rclock clock_src clk 1k

xdut vrail inp inn clk out 0 comparator
cout out 0 5f

.control
set num_threads=1
save v(out) v(xdut.x) v(xdut.y) v(vrail)
let low = -0.05
let high = 0.05
let fired = 1
repeat 16
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 1n 1.9u 0 10n
  meas tran decided find v(out) at=1.85u
  meas tran xnode find v(xdut.x) at=1.85u
  meas tran ynode find v(xdut.y) at=1.85u
  meas tran rail find v(vrail) at=1.85u
  if abs(xnode - ynode) < 0.5 * rail
    let fired = 0
  end
  if decided > 0.5 * rail
    let high = middle
  else
    let low = middle
  end
  destroy all
end
if fired > 0
  let offset = 500 * (low + high)
  echo "offset_mv = $&offset"
else
  echo "comparator did not resolve"
end
.endc
.end
