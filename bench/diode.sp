diode: pump diode saturation current and slope factor against source-bulk voltage
.param vdd=0.2
* 10 um of the pump diode, reverse-biased by 0.2 V (vgs = 0) and forward by 0.1 V
vsource s 0 0
vrev d s 0.2
x1 d s s 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
vfwd d2 s 0.2
vgate g2 s 0.1
x2 d2 g2 s 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)
.control
set num_threads=1
dc vsource 0 1.6 0.8
let isat = -i(vrev) / 10
let ifwd = -i(vfwd) / 10
meas dc isat_vsb0 find isat at=0
meas dc isat_vsb08 find isat at=0.8
meas dc isat_vsb16 find isat at=1.6
meas dc ifwd_vsb0 find ifwd at=0
meas dc ifwd_vsb16 find ifwd at=1.6
meas dc ut find v(thermal) at=0
let isat0 = isat_vsb0 * 1e9
let isat08 = isat_vsb08 * 1e9
let isat16 = isat_vsb16 * 1e9
let n0 = 0.1 / ut / ln(ifwd_vsb0 / isat_vsb0)
let n16 = 0.1 / ut / ln(ifwd_vsb16 / isat_vsb16)
echo "isat_vsb0_na_per_um = $&isat0"
echo "isat_vsb08_na_per_um = $&isat08"
echo "isat_vsb16_na_per_um = $&isat16"
echo "n_vsb0 = $&n0"
echo "n_vsb16 = $&n16"
.endc
.end
