monitor: sampler and comparator through three successive samples with ripple on VOUT

.param vdd=0.2
.param vout=1.5
.param unused={vdd}
.param ripple=0.025
* keep VOUT inside 0.9 to 1.95 V with the largest ripple
.param vb={min(max(vout, 1.015), 1.8675)}
* 4 MHz within 0.3 %, chosen so that compared samples land half a ripple period apart
.param period=250.78n

.subckt driver in out supply
xp1 mid in supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 out mid supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends driver

* VOUT with sawtooth ripple through the rail's source resistance
vlevel level 0 pwl(0 0 10u {vb} 50u {vb} 51u {vb+0.02} 370u {vb+0.02} 371u {vb-0.1} 410u {vb-0.1}
+ 411u {vb} 450u {vb} 451u {vb+0.015} 490u {vb+0.015} 491u {vb} 530u {vb} 531u {vb-0.015}
+ 570u {vb-0.015} 571u {vb-0.1} 610u {vb-0.1} 611u {vb-0.085} 650u {vb-0.085} 651u {vb-0.1}
+ 690u {vb-0.1} 691u {vb-0.115})
vripple level rail pulse({ripple/2} {-ripple/2} 0 {period-2n} 2n 0 {period})
rrail rail vout 200
crail vout 0 20p

* control from the FSM, one clock is 1 us
vrst rst_src 0 pwl(0 0 40.02u 0 40.025u {vb} 42.02u {vb} 42.025u 0 340.02u 0 340.025u {vb} 
+ 342.02u {vb} 342.025u 0 360.02u 0 360.025u {vb} 362.02u {vb} 362.025u 0 400.02u 0 
+ 400.025u {vb} 402.02u {vb} 402.025u 0 440.02u 0 440.025u {vb} 442.02u {vb} 442.025u 0 
+ 480.02u 0 480.025u {vb} 482.02u {vb} 482.025u 0 520.02u 0 520.025u {vb} 522.02u {vb} 
+ 522.025u 0 560.02u 0 560.025u {vb} 562.02u {vb} 562.025u 0 600.02u 0 600.025u {vb} 
+ 602.02u {vb} 602.025u 0 640.02u 0 640.025u {vb} 642.02u {vb} 642.025u 0 680.02u 0 
+ 680.025u {vb} 682.02u {vb} 682.025u 0 720.02u 0 720.025u {vb} 722.02u {vb} 722.025u 0 
+ 740.02u 0 740.025u {vb} 742.02u {vb} 742.025u 0)
vsmpa smpa_src 0 pwl(0 0 40.02u 0 40.025u {vb} 46.02u {vb} 46.025u 0 360.02u 0 360.025u {vb} 
+ 366.02u {vb} 366.025u 0 440.02u 0 440.025u {vb} 446.02u {vb} 446.025u 0 520.02u 0 
+ 520.025u {vb} 526.02u {vb} 526.025u 0 600.02u 0 600.025u {vb} 606.02u {vb} 606.025u 0 
+ 680.02u 0 680.025u {vb} 686.02u {vb} 686.025u 0)
vsmpb smpb_src 0 pwl(0 0 340.02u 0 340.025u {vb} 346.02u {vb} 346.025u 0 400.02u 0 
+ 400.025u {vb} 406.02u {vb} 406.025u 0 480.02u 0 480.025u {vb} 486.02u {vb} 486.025u 0 
+ 560.02u 0 560.025u {vb} 566.02u {vb} 566.025u 0 640.02u 0 640.025u {vb} 646.02u {vb} 
+ 646.025u 0 720.02u 0 720.025u {vb} 726.02u {vb} 726.025u 0 740.02u 0 740.025u {vb} 
+ 760.02u {vb} 760.025u 0)
vclk clk_src 0 pwl(0 0 347.02u 0 347.025u {vb} 348.02u {vb} 348.025u 0 407.02u 0 407.025u {vb} 
+ 408.02u {vb} 408.025u 0 487.02u 0 487.025u {vb} 488.02u {vb} 488.025u 0 567.02u 0 
+ 567.025u {vb} 568.02u {vb} 568.025u 0 647.02u 0 647.025u {vb} 648.02u {vb} 648.025u 0 
+ 727.02u 0 727.025u {vb} 728.02u {vb} 728.025u 0)
rrst rst_src rst_in 2k
rsmpa smpa_src smpa_in 2k
rsmpb smpb_src smpb_in 2k
rclk clk_src clk_in 2k
xdrst rst_in rst vout driver
xdsmpa smpa_in smpa vout driver
xdsmpb smpb_in smpb vout driver
xdclk clk_in clk vout driver

xsmp vout rst smpa smpb ha hb 0 sampler
xcmp vout hb ha clk out 0 comparator
cout out 0 5f

.control
set num_threads=1
save v(vout) v(ha) v(hb) v(out) v(xcmp.x) v(xcmp.y)
let clock = vector(6)
let clock[0] = 347.02e-6
let clock[1] = 407.02e-6
let clock[2] = 487.02e-6
let clock[3] = 567.02e-6
let clock[4] = 647.02e-6
let clock[5] = 727.02e-6
let missing = -1e9
let wrong = 0
let droop = 0
let ripple_left = 0
let slowest = 0
let valid = 1
let k = 0
let decided = 0
let xnode = 0
let ynode = 0
let rail = 0
let crossing = 0
let previous = 0
let right = 0
let held = 0
let kept = 0
let swing = 0

foreach amplitude 0.025 0.125
  alterparam ripple = $amplitude
  reset
  tran 5n 761u

  * decisions alternate, so a latch that never fired cannot pass on a stale output
  let k = 0
  let previous = 0
  while k < 6
    let start = clock[k]
    let look = start + 200n
    let expect = 1 - k + 2 * floor(k / 2)
    let decided = missing
    let xnode = missing
    let ynode = missing
    let rail = missing
    meas tran decided find v(out) at=$&look
    meas tran xnode find v(xcmp.x) at=$&look
    meas tran ynode find v(xcmp.y) at=$&look
    meas tran rail find v(vout) at=$&look
    if rail = missing
      let valid = 0
    end
    let fired = abs(xnode - ynode) gt 0.8 * rail
    let high = decided gt 0.5 * rail
    let agrees = high eq (xnode lt ynode)
    let right = fired * agrees * (high eq expect)
    if right = 0
      let wrong = wrong + 1
    end

    * output delay, where the output had to toggle
    if right * previous > 0
      let half = 0.5 * rail
      let crossing = missing
      meas tran crossing when v(out)=$&half cross=1 from=$&start
      if crossing - start > slowest
        let slowest = crossing - start
      end
    end
    let previous = right
    let k = k + 1
  end

  * droop over the 300 us between sample A and the decision
  let held = missing
  let kept = missing
  let swing = missing
  meas tran held avg v(ha) from=46.2u to=47.2u
  meas tran kept avg v(ha) from=346.0u to=347.0u
  meas tran swing pp v(hb) from=755u to=759.9u
  if (held = missing) | (kept = missing) | (swing = missing)
    let valid = 0
  end
  if 1000 * abs(held - kept) > droop
    let droop = 1000 * abs(held - kept)
  end
  if 1000 * swing > ripple_left
    let ripple_left = 1000 * swing
  end
  destroy all
end

if valid > 0
  let slowest = 1e9 * slowest
  echo "wrong_decisions = $&wrong"
  echo "droop_mv = $&droop"
  echo "ripple_mv = $&ripple_left"
  echo "decision_ns = $&slowest"
else
  echo "monitor bench: simulation incomplete, no figures"
end
.endc
.end
