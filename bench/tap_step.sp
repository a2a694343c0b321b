tap_step: pump settling after a tap step, 13 to 11 and 11 to 13 stages
.include $ROOT/bench/coils.inc
.include $ROOT/bench/kick.inc
.include $ROOT/bench/tap_drive.inc
.include $ROOT/bench/load.inc
.param vdd=0.2 iload=1u
xosc VIN LA LB PHA PHB 0 esro
xpump VIN PHA PHB BYP0 BYP1 BYP2 VOUT 0 pump
xclamp VOUT 0 clamp
xpgood VOUT PGOOD 0 pgood
xsampler VOUT 0 0 0 0 HA HB 0 sampler
xcomparator VOUT HB HA 0 CMP 0 comparator
cload VOUT 0 20p
xsink VOUT 0 sink current={iload}

* 11 stages from 400 us to 800 us
vt0 tapin0 0 pwl(0 0 400u 0 400.01u 1.8 800u 1.8 800.01u 0)
rt0 tapin0 BYP0IN 10k
vt1 BYP1IN 0 0
vt2 BYP2IN 0 0

.control
set num_threads=1
noise v(kickout) vkickbias dec 10 1k 10meg
setplot noise2
let sigma = onoise_total
let kick_na = sigma * 1e9
alterparam kick = $&sigma
echo "kick_na = $&kick_na"
reset
save v(VOUT) v(PHA)
tran 10n 1.2m
wrdata tap_step.txt v(VOUT) v(PHA)
.endc
.end
