fsm_supply: cal_fsm current from VOUT and calibration at low VOUT
.param vdd=0.2 vout=0.9
.param tpgood=19.95u tresult=549.85u

* supply, with the FSM's own pin sensed
vsupply VSUP 0 {vout}
vsense VSUP VOUT 0

* input corner parameter kept in use, the FSM has no VIN
vvin VIN 0 {vdd}
rvin VIN 0 1meg

* the sampler and comparator load the FSM's outputs from a supply of their own
vaux VAUX 0 {vout}
xsampler VAUX RST SMPA SMPB HA HB 0 sampler
xcomparator VAUX HB HA CMPCLK CMPOUT 0 comparator
cwcmpout CMPOUT 0 3f

xfsm CLK PGOOD CMP TAP0 TAP1 LOCK BYP0 BYP1 BYP2 RST SMPA SMPB CMPCLK VOUT 0 cal_fsm

* bypass switch gates, two nfet_01v8 w=10 l=0.15 on each line
xgate0a 0 BYP0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate0b 0 BYP0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate1a 0 BYP1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate1b 0 BYP1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate2a 0 BYP2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate2b 0 BYP2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads, the bypass lines run to the pump
cwbyp0 BYP0 0 10f
cwbyp1 BYP1 0 10f
cwbyp2 BYP2 0 10f
cwrst RST 0 5f
cwsmpa SMPA 0 5f
cwsmpb SMPB 0 5f
cwcmpclk CMPCLK 0 5f
cwtap0 TAP0 0 3f
cwtap1 TAP1 0 3f
cwlock LOCK 0 3f
cwclk CLK 0 5f
cwpgood PGOOD 0 3f
cwcmp CMP 0 3f

* 1 MHz clock at VOUT's level, 1 ns edges, through 1 kohm
* every edge carries points 0.5 ns apart for its first 3 ns. They are breakpoints, so the
* solver resolves the flip-flops' internal races, which the trapezoidal rule otherwise steps over.
vclkref CLKREF 0 pwl(0 0 0.25u 0 0.2505u 0.5 0.251u 1 0.2515u 1 0.252u 1 0.2525u 1 0.253u 1
+ 0.75u 1 0.7505u 0.5 0.751u 0 0.7515u 0 0.752u 0 0.7525u 0 0.753u 0 1u 0) r=0
bclk CLKRAW 0 v = v(VOUT) * v(CLKREF)
vclksense CLKRAW CLKDRIVE 0
rclk CLKDRIVE CLK 1k

* power-good from the bench, between clock edges, resolved like the clock
vpgref PGREF 0 pwl(0 0 {tpgood} 0 {tpgood + 0.5n} 0.5 {tpgood + 1n} 1 {tpgood + 1.5n} 1
+ {tpgood + 2n} 1 {tpgood + 2.5n} 1 {tpgood + 3n} 1)
bpg PGRAW 0 v = v(VOUT) * v(PGREF)
rpg PGRAW PGOOD 1k

* comparator high until 0.6 us after the strobe's clock edge (549.25 us), so the trial is rejected
vcmpref CMPREF 0 pwl(0 1 {tresult} 1 {tresult + 0.5n} 0.5 {tresult + 1n} 0 {tresult + 1.5n} 0
+ {tresult + 2n} 0 {tresult + 2.5n} 0 {tresult + 3n} 0)
bcmp CMPRAW 0 v = v(VOUT) * v(CMPREF)
rcmp CMPRAW CMP 1k

.options klu

.control
set num_threads=1
save v(VSUP) v(PGOOD) v(CMP) v(LOCK) v(TAP0) v(TAP1) v(BYP0) v(SMPA) v(SMPB) v(CMPCLK) i(vsense) i(vclksense)

* the corner's own VOUT first (level 0), then lower levels until one fails. Every level is a whole
* calibration, so the sweep is made only where the corner's VOUT is already 0.9 V (ss_cold).
set failed = 0
set lowest = 0
set vset = 0
foreach level 0 0.9 0.8 0.7 0.6
  set go = 0
  if $level = 0
    set go = 1
  end
  if $level gt 0 and $failed eq 0 and $level lt $vset - 0.001 and $vset lt 0.95
    alterparam vout = $level
    reset
    set go = 1
  end
  if $go = 1
    tran 1u 835u 0

    * sequence: PGOOD, sample A, trial, sample B, strobe, restore, lock
    let level_v = v(VSUP)[0]
    let half = 0.5 * level_v
    let t_pgood = -1
    let t_smpa = -1
    let t_trial = -1
    let t_smpb = -1
    let t_strobe = -1
    let t_restore = -1
    let t_lock = -1
    meas tran t_pgood when v(PGOOD)=$&half rise=1
    meas tran t_smpa when v(SMPA)=$&half rise=1
    meas tran t_trial when v(BYP0)=$&half rise=1
    meas tran t_smpb when v(SMPB)=$&half rise=1
    meas tran t_strobe when v(CMPCLK)=$&half rise=1
    meas tran t_restore when v(BYP0)=$&half fall=1
    meas tran t_lock when v(LOCK)=$&half rise=1
    meas tran tap0_end find v(TAP0) at=834u
    meas tran tap1_end find v(TAP1) at=834u
    meas tran lock_end find v(LOCK) at=834u
    let tap = 2 * (tap1_end gt half) + (tap0_end gt half)
    let t_cmp_fall = -1
    meas tran t_cmp_fall when v(CMP)=$&half fall=1
    let ordered = (t_pgood gt 0) * (t_smpa gt t_pgood) * (t_trial gt t_smpa) * (t_smpb gt t_trial)
    let ordered = ordered * (t_strobe gt t_smpb) * (t_cmp_fall gt t_strobe) * (t_restore gt t_cmp_fall)
    let ordered = ordered * (t_lock gt t_restore)
    let ok = ordered * (lock_end gt half) * (tap eq 3)

    if $level = 0
      set vset = "$&level_v"

      * currents over whole clock periods, the clock input's share as the charge it takes from VOUT
      let iclock = i(vclksense) * (i(vclksense) gt 0)
      meas tran fsm_reset avg i(vsense) from=9u to=19u
      meas tran clock_reset avg iclock from=9u to=19u
      let i_reset_ua = 1e6 * (fsm_reset + clock_reset)
      echo "i_reset_ua = $&i_reset_ua"
      let i_clock_ua = 1e6 * clock_reset
      echo "i_clock_ua = $&i_clock_ua"
      if t_lock gt 0
        let cal_to = 21e-6 + 1e-6 * floor((t_lock - 21e-6) / 1e-6)
        meas tran fsm_cal avg i(vsense) from=21u to=$&cal_to
        meas tran clock_cal avg iclock from=21u to=$&cal_to
        let i_cal_ua = 1e6 * (fsm_cal + clock_cal)
        echo "i_cal_ua = $&i_cal_ua"
        let locked_from = 1e-6 * ceil(t_lock / 1e-6) + 2e-6
        let locked_to = locked_from + 20e-6
        meas tran fsm_locked avg i(vsense) from=$&locked_from to=$&locked_to
        meas tran clock_locked avg iclock from=$&locked_from to=$&locked_to
        let i_locked_ua = 1e6 * (fsm_locked + clock_locked)
        echo "i_locked_ua = $&i_locked_ua"
        let t_lock_us = 1e6 * (t_lock - t_pgood)
        echo "t_lock_us = $&t_lock_us"
      end
      echo "tap = $&tap"
      echo "tap_ok = $&ok"
    end

    echo "level $&level_v V: tap $&tap, lock $&lock_end, sequence $&ordered"
    if ok = 1
      set lowest = "$&level_v"
    else
      set failed = 1
    end
  end
end

if $lowest gt 0
  echo "lowest_ok_v = $lowest"
end
.endc
.end
