clamp_taps: oscillator, pump and every VOUT block with each tap forced in turn
.include $ROOT/bench/coils.inc
.include $ROOT/bench/kick.inc
.include $ROOT/bench/tap_drive.inc
.include $ROOT/bench/load.inc
.param vdd=0.3 iload=0.1u tap0=0 tap1=0 tap2=0
xosc VIN LA LB PHA PHB 0 esro
xpump VIN PHA PHB BYP0 BYP1 BYP2 VOUT 0 pump
xclamp VOUT 0 clamp
xpgood VOUT PGOOD 0 pgood
xsampler VOUT 0 0 0 0 HA HB 0 sampler
xcomparator VOUT HB HA 0 CMP 0 comparator
cload VOUT 0 20p
xsink VOUT 0 sink current={iload}

* tap inputs through 10 kohm, tied in VOUT's range by the buffers
rt0 tapin0 BYP0IN 10k
rt1 tapin1 BYP1IN 10k
rt2 tapin2 BYP2IN 10k
vt0 tapin0 0 pwl(0 0 100u 0 101u {1.5 * tap0})
vt1 tapin1 0 pwl(0 0 100u 0 101u {1.5 * tap1})
vt2 tapin2 0 pwl(0 0 100u 0 101u {1.5 * tap2})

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
foreach code 3 2 1 0
  alterparam tap0 = 0
  alterparam tap1 = 0
  alterparam tap2 = 0
  if $code = 2
    alterparam tap0 = 1
  end
  if $code = 1
    alterparam tap1 = 1
  end
  if $code = 0
    alterparam tap2 = 1
  end
  reset
  tran 5n 300u
  wrdata osc_tap{$code}.txt v(PHA) v(VOUT)
end
.endc
.end
