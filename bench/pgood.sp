pgood thresholds, hysteresis and idle current

.param vdd=0.2 vout=1.5
.param rate=0.2k vpeak={max(1.6, vout)} vidle=1.5 hold=1m
.param t1={vidle/rate} t2={t1+hold} t3={t2+(vpeak-vidle)/rate} t4={t3+(vpeak-0.6)/rate}

* supply from zero charge through 10 kohm, slow against the detector, with a hold at 1.5 V
vsrc src 0 pwl(0 0 {t1} {vidle} {t2} {vidle} {t3} {vpeak} {t4} 0.6)
rsrc src vout 10k
vsense vout vdut 0
xdut vdut pgood 0 pgood

* flip-flop input as load
xload pgood 0 0 vout vout load sky130_fd_sc_hd__inv_1

* crossing level, half of VOUT
bhalf half 0 v=0.5*v(vout)

* keeps the input corner parameter in use; the detector has no VIN
vvin vin 0 {vdd}
rvin vin 0 1meg

.tran 2u {t4}

.control
set num_threads=1
save v(vout) v(pgood) v(half) i(vsense)
run

* crossings above 0.3 V of supply only, where the logic can first hold a level
let trise = -1
let tfall = -1
meas tran t03 when v(vout)=0.3 rise=1
meas tran tfirst when v(pgood)=v(half) rise=1
meas tran vrise find v(vout) when v(pgood)=v(half) rise=1
* the fall after the rise, since PGOOD and half VOUT sit together at zero charge
meas tran tfall when v(pgood)=v(half) fall=1 td=$&tfirst
meas tran vfall find v(vout) when v(pgood)=v(half) fall=1 td=$&tfirst

* idle current over the second half of the hold at 1.5 V
meas tran thold when v(vout)=1.499 rise=1
let from = thold + 0.5m
let to = thold + 0.9m
meas tran iquiet avg i(vsense) from=$&from to=$&to

* a crossing below 0.3 V is a glitch, and no figure may come out of it
if tfirst > t03
  echo "vrise_v = $&vrise"
  let iq = 1e6*iquiet
  echo "iq_ua = $&iq"
  if tfall > tfirst
    let hyst = 1000*(vrise - vfall)
    echo "hyst_mv = $&hyst"
    echo "vfall_v = $&vfall"
  end
end
.endc
.end
