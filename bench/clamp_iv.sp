clamp_iv: shunt clamp current against VOUT

.param vdd=0.2 vout=1.5

* supply swept through 100 ohm, the clamp current read at its own pin
vsrc src 0 0
rsrc src vpin 100
vsense vpin vclamp 0
xdut vclamp 0 clamp

* the corner's supply level, where the current drawn is also read
vnominal nominal 0 {vout}
rnominal nominal 0 1meg

* keeps the input corner parameter in use; the clamp has no VIN
vvin vin 0 {vdd}
rvin vin 0 1meg

.control
set num_threads=1
save v(vclamp) v(nominal) i(vsense)
dc vsrc 0 2.2 0.002
let iclamp = i(vsense)

meas dc i155 find iclamp when v(vclamp)=1.55
meas dc i160 find iclamp when v(vclamp)=1.60
meas dc i190 find iclamp when v(vclamp)=1.90
meas dc ivout find iclamp when v(vclamp)=v(nominal)
meas dc v10u find v(vclamp) when iclamp=10u cross=1
meas dc v1u find v(vclamp) when iclamp=1u cross=1

let i155_na = 1e9 * i155
let i160_na = 1e9 * i160
let i190_ua = 1e6 * i190
let ivout_na = 1e9 * ivout
echo "i_155_na = $&i155_na"
echo "i_160_na = $&i160_na"
echo "i_190_ua = $&i190_ua"
echo "i_vout_na = $&ivout_na"
echo "v_1u_v = $&v1u"
echo "v_10u_v = $&v10u"
.endc
.end
