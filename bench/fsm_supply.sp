fsm_supply: VOUT-domain blocks on a fixed supply through a calibration
.include $ROOT/bench/clock.inc
.param vdd=0.2 vout=1.5
vsupply supply 0 {vout}
rsupply supply VOUT 100

xclamp VOUT 0 clamp
xpgood VOUT DETECTOR 0 pgood
xsampler VOUT RST SMPA SMPB HA HB 0 sampler
xcomparator VOUT HB HA CMPCLK CMP 0 comparator
xfsm CLK PGOOD CMP TAP0 TAP1 LOCK BYP0 BYP1 BYP2 RST SMPA SMPB CMPCLK VOUT 0 cal_fsm

* pump switch gates as load
cbyp0 BYP0 0 50f
cbyp1 BYP1 0 50f
cbyp2 BYP2 0 50f

* power-good from the bench at 100 us, at VOUT's level through 1 kohm
vpgref pgref 0 pwl(0 0 100u 0 100.005u 1)
bpg pgraw 0 v = v(VOUT) * v(pgref)
rpg pgraw PGOOD 1k
bhalf HALF 0 v = v(VOUT) / 2

.control
set num_threads=1
save v(VOUT) v(HALF) v(LOCK) v(TAP0) v(TAP1) v(SMPA) v(SMPB) i(vsupply)
tran 10n 1.5m 0 10n
meas tran i_reset avg i(vsupply) from=50u to=100u
meas tran t_lock when v(LOCK)=v(HALF) rise=1
meas tran i_locked avg i(vsupply) from=1.4m to=1.5m
meas tran tap0 find v(TAP0) at=1.5m
meas tran tap1 find v(TAP1) at=1.5m
meas tran half find v(HALF) at=1.5m
let tap = 2 * (tap1 > half) + (tap0 > half)
let i_reset_ua = -i_reset * 1e6
let i_locked_ua = -i_locked * 1e6
let t_lock_us = (t_lock - 100u) * 1e6
echo "i_reset_ua = $&i_reset_ua"
echo "t_lock_us = $&t_lock_us"
if t_lock < 1.35m
  echo "i_locked_ua = $&i_locked_ua"
  echo "tap = $&tap"
end
.endc
.end
