# Clamp lets VOUT overshoot at start-up

In clamp_taps at tt (300 mV, 0.1 uA), VOUT rose from zero charge to 3.04 V at 39 us before the clamp took hold, and then settled to 1.64 to 1.73 V on the four taps. The limit is 1.95 V.

Cause: the pump charges VOUT at about 0.1 V/us at start-up. The clamp's tail runs on 10 to 15 nA, its bias chain comes up only above about 0.6 V, and X slews at roughly 10 mV/us into the shunt gate and the Miller cap, so the shunt is still off when VOUT passes 1.9 V. The DC I-V and the loop margin are fine. The failure is in the large-signal response.

Not fixed yet. A fix must switch the shunt on from the edge rate without loading the start-up below 1.4 V.
