pgood rising threshold after a dip below the falling threshold

.param vdd=0.2 vout=1.5
.param rate=0.5k vpeak=1.6 vdip=0.6
.param t1={vpeak/rate} t2={t1+(vpeak-vdip)/rate} t3={t2+(vpeak-vdip)/rate}

* ramp up from zero charge, down below the falling threshold, and up again
vsrc src 0 pwl(0 0 {t1} {vpeak} {t2} {vdip} {t3} {vpeak})
rsrc src vout 10k
xdut vout pgood 0 pgood

* flip-flop input as load
xload pgood 0 0 vout vout load sky130_fd_sc_hd__inv_1

* crossing level, half of VOUT
bhalf half 0 v=0.5*v(vout)

* keeps the corner parameters in use
vvin vin 0 {vdd}
rvin vin 0 1meg
vnominal nominal 0 {vout}
rnominal nominal 0 1meg

.tran 2u {t3}

.control
set num_threads=1
save v(vout) v(pgood) v(half)
run
meas tran t03 when v(vout)=0.3 rise=1
meas tran tfirst when v(pgood)=v(half) rise=1 td=$&t03
meas tran vfirst find v(vout) when v(pgood)=v(half) rise=1 td=$&t03
meas tran tfall when v(pgood)=v(half) fall=1 td=$&tfirst
meas tran vsecond find v(vout) when v(pgood)=v(half) rise=1 td=$&tfall
let shift = 1000 * (vsecond - vfirst)
echo "vrise_first_v = $&vfirst"
echo "vrise_second_v = $&vsecond"
echo "rise_shift_mv = $&shift"
.endc
.end
