monitor: sampler and comparator through the FSM's early checks and final compare, with ripple on VOUT

.param vdd=0.2
.param vout=1.5
.param unused={vdd}
.param ripple=0.025
* keep VOUT inside 0.9 to 1.95 V with the largest ripple (230 mV, the strong end) and the lowest level
.param vb={min(max(vout, 1.015), 1.835)}
* 4 MHz within 0.3 %, chosen so that compared samples land half a ripple period apart
.param period=250.78n

.subckt driver in out supply
xp1 mid in supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 out mid supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends driver

* VOUT with sawtooth ripple through the rail's source resistance
* Each 66 us cycle samples A at vb, moves VOUT to the early level for five early strobes of B
* tracking (divider 2.8 to 3.5 % above A), then to the final level for the compare with MARGIN
* (divider 1.2 to 1.35 % below A). Early levels -1, -5, -2 and -4.5 %, final levels +0.5, +2.2,
* 0 and +2.5 %, so both sides of the abort step and of the margin are crossed.
vlevel level 0 pwl(0u 0 8u {vb*1} 37.99u {vb*1} 38u {vb*0.99} 69.99u {vb*0.99} 70u {vb*1.005}
+ 94.99u {vb*1.005} 95u {vb*1} 103.99u {vb*1} 104u {vb*0.95} 135.99u {vb*0.95} 136u {vb*1.022}
+ 160.99u {vb*1.022} 161u {vb*1} 169.99u {vb*1} 170u {vb*0.98} 201.99u {vb*0.98} 202u {vb*1}
+ 226.99u {vb*1} 227u {vb*1} 235.99u {vb*1} 236u {vb*0.955} 267.99u {vb*0.955} 268u {vb*1.025}
+ 292.99u {vb*1.025} 293u {vb*1})
vripple level rail pulse({ripple/2} {-ripple/2} 0 {period-2n} 2n 0 {period})
rrail rail vout 200
crail vout 0 20p

* control from the FSM, one state clock is 2 us
vrst rst_src 0 pwl(0u 0 30u 0 30.005u {vb} 32u {vb} 32.005u 0 82u 0 82.005u {vb} 84u {vb}
+ 84.005u 0 96u 0 96.005u {vb} 98u {vb} 98.005u 0 148u 0 148.005u {vb} 150u {vb} 150.005u 0
+ 162u 0 162.005u {vb} 164u {vb} 164.005u 0 214u 0 214.005u {vb} 216u {vb} 216.005u 0 228u 0
+ 228.005u {vb} 230u {vb} 230.005u 0 280u 0 280.005u {vb} 282u {vb} 282.005u 0)
vsmpa smpa_src 0 pwl(0u 0 30u 0 30.005u {vb} 36u {vb} 36.005u 0 96u 0 96.005u {vb} 102u {vb}
+ 102.005u 0 162u 0 162.005u {vb} 168u {vb} 168.005u 0 228u 0 228.005u {vb} 234u {vb} 234.005u 0)
vsmpb smpb_src 0 pwl(0u 0 30u 0 30.005u {vb} 88u {vb} 88.005u 0 96u 0 96.005u {vb} 154u {vb}
+ 154.005u 0 162u 0 162.005u {vb} 220u {vb} 220.005u 0 228u 0 228.005u {vb} 286u {vb} 286.005u
+ 0)
vmargin margin_src 0 pwl(0u 0 82u 0 82.005u {vb} 92u {vb} 92.005u 0 148u 0 148.005u {vb} 158u
+ {vb} 158.005u 0 214u 0 214.005u {vb} 224u {vb} 224.005u 0 280u 0 280.005u {vb} 290u {vb}
+ 290.005u 0)
vclk clk_src 0 pwl(0u 0 50u 0 50.005u {vb} 52u {vb} 52.005u 0 54u 0 54.005u {vb} 56u {vb}
+ 56.005u 0 58u 0 58.005u {vb} 60u {vb} 60.005u 0 62u 0 62.005u {vb} 64u {vb} 64.005u 0 66u 0
+ 66.005u {vb} 68u {vb} 68.005u 0 90u 0 90.005u {vb} 92u {vb} 92.005u 0 116u 0 116.005u {vb} 118u
+ {vb} 118.005u 0 120u 0 120.005u {vb} 122u {vb} 122.005u 0 124u 0 124.005u {vb} 126u {vb}
+ 126.005u 0 128u 0 128.005u {vb} 130u {vb} 130.005u 0 132u 0 132.005u {vb} 134u {vb} 134.005u
+ 0 156u 0 156.005u {vb} 158u {vb} 158.005u 0 182u 0 182.005u {vb} 184u {vb} 184.005u 0 186u 0
+ 186.005u {vb} 188u {vb} 188.005u 0 190u 0 190.005u {vb} 192u {vb} 192.005u 0 194u 0 194.005u
+ {vb} 196u {vb} 196.005u 0 198u 0 198.005u {vb} 200u {vb} 200.005u 0 222u 0 222.005u {vb} 224u
+ {vb} 224.005u 0 248u 0 248.005u {vb} 250u {vb} 250.005u 0 252u 0 252.005u {vb} 254u {vb}
+ 254.005u 0 256u 0 256.005u {vb} 258u {vb} 258.005u 0 260u 0 260.005u {vb} 262u {vb} 262.005u
+ 0 264u 0 264.005u {vb} 266u {vb} 266.005u 0 288u 0 288.005u {vb} 290u {vb} 290.005u 0)
rrst rst_src rst_in 2k
rsmpa smpa_src smpa_in 2k
rsmpb smpb_src smpb_in 2k
rmargin margin_src margin_in 2k
rclk clk_src clk_in 2k
xdrst rst_in rst vout driver
xdsmpa smpa_in smpa vout driver
xdsmpb smpb_in smpb vout driver
xdmargin margin_in margin vout driver
xdclk clk_in clk vout driver

xsmp vout rst smpa smpb margin ha hb 0 sampler
xcmp vout hb ha clk out 0 comparator
cout out 0 5f

.control
set num_threads=1
save v(vout) v(ha) v(hb) v(out) v(xcmp.x) v(xcmp.y)
* strobes and the expected answer (1 when B is read above A)
compose strobe values 50e-6 54e-6 58e-6 62e-6 66e-6 90e-6 116e-6 120e-6 124e-6 128e-6 132e-6 156e-6
+ 182e-6 186e-6 190e-6 194e-6 198e-6 222e-6 248e-6 252e-6 256e-6 260e-6 264e-6 288e-6
compose expect values 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 1 1 0 0 0 0 0 0 1
let strobes = length(strobe)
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
let previous = -1
let held = 0
let kept = 0
let swing = 0

foreach amplitude 0.025 0.125 0.23
  alterparam ripple = $amplitude
  reset
  tran 5n 294u

  let k = 0
  let previous = -1
  while k < strobes
    let start = strobe[k]
    let look = start + 1.5u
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
    * a latch that did not fire cannot pass on a stale output
    let fired = abs(xnode - ynode) gt 0.8 * rail
    let high = decided gt 0.5 * rail
    let agrees = high eq (xnode lt ynode)
    let right = fired * agrees * (high eq expect[k])
    if right = 0
      let wrong = wrong + 1
    end

    * output delay, where the output had to toggle
    if (right > 0) & (previous > -1) & (expect[k] ne previous)
      let half = 0.5 * rail
      let crossing = missing
      meas tran crossing when v(out)=$&half cross=1 from=$&start
      if crossing - start > slowest
        let slowest = crossing - start
      end
    end
    let previous = expect[k]
    let k = k + 1
  end

  * droop of A over the early strobes of the first cycle, and the ripple left on B while it tracks
  let held = missing
  let kept = missing
  let swing = missing
  meas tran held avg v(ha) from=36.5u to=37.5u
  meas tran kept avg v(ha) from=79u to=80u
  meas tran swing pp v(hb) from=68.5u to=69.9u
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
