pgood edges per crossing with the pump ripple of a heavy load on VOUT

.param vdd=0.2 vout=1.5
.param rate=0.5k vpeak=1.6 vlow=0.6 ripple=0.23
.param t1={vpeak/rate} t2={t1+(vpeak-vlow)/rate}

* slow ramp up and down through 10 kohm
vsrc src 0 pwl(0 0 {t1} {vpeak} {t2} {vlow})

* ripple at twice the oscillator frequency, 197 to 230 mV seen at 300 mV and 5 uA in the co-simulated cases:
* the output diode lifts VOUT in about a quarter of the half cycle and the load pulls it down
vripple src rip pulse({ripple/2} {-ripple/2} 0 190n 60n 0 250n)
rsrc rip vout 10k
xdut vout pgood 0 pgood

* flip-flop input as load
xload pgood 0 0 vout vout load sky130_fd_sc_hd__inv_1

* crossing level, half of VOUT
bhalf half 0 v=0.5*v(vout)

* turning point of the ramp, read back by the control block
vturn turn 0 {t1}
rturn turn 0 1meg

* keeps the corner parameters in use
vvin vin 0 {vdd}
rvin vin 0 1meg
vnominal nominal 0 {vout}
rnominal nominal 0 1meg

.tran 10n {t2}

.control
set num_threads=1
save v(vout) v(pgood) v(half) v(src) v(turn)
run

* edges are counted once VOUT has first passed 0.3 V, where the logic can hold a level
meas tran t03 when v(vout)=0.3 rise=1
let turn = v(turn)[0]
let above = v(pgood) gt v(half)
let points = length(above)
let change = abs(above[1,points-1] - above[0,points-2])
let later = time[1,points-1]
let rising = change * (later gt t03) * (later lt turn)
let falling = change * (later ge turn)
let edges_up = mean(rising) * length(rising)
let edges_down = mean(falling) * length(falling)
echo "edges_up = $&edges_up"
echo "edges_down = $&edges_down"

* thresholds on the ramp without its ripple, first edge of each crossing
meas tran vrise find v(src) when v(pgood)=v(half) rise=1 td=$&t03
meas tran vfall find v(src) when v(pgood)=v(half) fall=1 td=$&turn
echo "vrise_v = $&vrise"
echo "vfall_v = $&vfall"

* no figure unless PGOOD rose and fell at least once
if edges_up > 0
  if edges_down > 0
    let edges_max = edges_up
    if edges_down > edges_up
      let edges_max = edges_down
    end
    echo "edges_max = $&edges_max"
  end
end
.endc
.end
