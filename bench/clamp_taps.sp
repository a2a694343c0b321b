clamp_taps: oscillator, pump and every VOUT block, 13 stages held until settled, then each shorter tap
.include $ROOT/bench/coils.inc
.include $ROOT/bench/kick.inc
.include $ROOT/bench/tap_drive.inc
.include $ROOT/bench/load.inc
.param vdd=0.3 iload=0.1u
.param hold=3.5m dwell=300u
.param t11={hold} t9={hold+dwell} t7={hold+2*dwell} tend={hold+3*dwell}
xosc VIN LA LB PHA PHB 0 esro
xpump VIN PHA PHB BYP0 BYP1 BYP2 VOUT 0 pump
xclamp VOUT 0 clamp
xpgood VOUT PGOOD 0 pgood
xsampler VOUT 0 0 0 0 HA HB 0 sampler
xcomparator VOUT HB HA 0 CMP 0 comparator
cload VOUT 0 20p
xsink VOUT 0 sink current={iload}

* tap inputs through 10 kohm, tied in VOUT's range by the buffers
* 13 stages from zero charge for the hold, then 11, 9 and 7 stages from that settled state
rt0 tapin0 BYP0IN 10k
rt1 tapin1 BYP1IN 10k
rt2 tapin2 BYP2IN 10k
vt0 tapin0 0 pwl(0 0 {t11} 0 {t11+1u} 1.5 {t9} 1.5 {t9+1u} 0)
vt1 tapin1 0 pwl(0 0 {t9} 0 {t9+1u} 1.5 {t7} 1.5 {t7+1u} 0)
vt2 tapin2 0 pwl(0 0 {t7} 0 {t7+1u} 1.5)

* trtol=20 takes 40 % fewer points than the default 7; over the first 200 us at tt the
* cycle-averaged VOUT agrees with the default within 0.3 mV (hand runs; design note "System bench solver settings")
.options trtol=20

.control
set num_threads=1
noise v(kickout) vkickbias dec 10 1k 10meg
setplot noise2
let sigma = onoise_total
let kick_na = sigma * 1e9
alterparam kick = $&sigma
echo "kick_na = $&kick_na"
reset
save v(PHA) v(VOUT)

* a 20 ns step moved the 13-stage cycle average by 4 mV and the peak by 1 mV against 5 ns
* (tt, 300 us), at less than half the CPU time
tran 20n 4.4m
wrdata clamp_taps.txt v(PHA) v(VOUT)
.endc
.end
