pump_drive: drawn pump on 13 stages driven by the oscillator and coils from zero charge
.include $ROOT/spice/esro.spice
.include $ROOT/spice/coil.spice
.include $ROOT/bench/coils.inc
.include $ROOT/bench/kick.inc
.include $ROOT/bench/load.inc
.param vdd=0.2 iload=1u
xosc VIN LA LB PHA PHB 0 esro
xpump VIN PHA PHB 0 0 0 VOUT 0 pump
cload VOUT 0 20p
xsink VOUT 0 sink current={iload}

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
tran 10n 900u
rusage all
wrdata pump_drive.txt v(VOUT) v(PHA)
.endc
.end
