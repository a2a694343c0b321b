system: whole circuit from zero charge, step to vdd, 20 pF plus iload
.include $ROOT/spice/rigstart.spice
.include $ROOT/bench/coils.inc
.include $ROOT/bench/kick.inc
.include $ROOT/bench/clock.inc
.param vdd=0.2 iload=1u
xdut VIN 0 LA LB PHA PHB VOUT PGOOD TAP1 TAP0 LOCK CLK rigstart
cload VOUT 0 20p
iload VOUT 0 {iload}

.control
set num_threads=1
noise v(kickout) vkickbias dec 10 1k 100meg
setplot noise2
let sigma = onoise_total
let kick_na = sigma * 1e9
alterparam kick = $&sigma
echo "kick_na = $&kick_na"
reset
save v(VOUT) v(VIN) v(PHA) v(PGOOD) v(LOCK) v(TAP0) v(TAP1) i(vteg)
tran 10n 1.3m 0 10n
wrdata system.txt v(VOUT) v(VIN) v(PHA) v(PGOOD) v(LOCK) v(TAP0) v(TAP1) i(vteg)
.endc
.end
