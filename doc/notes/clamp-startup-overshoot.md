# Clamp lets VOUT overshoot at start-up

In clamp_taps at tt (300 mV, 0.1 uA), VOUT rose from zero charge to 3.04 V at 39 us before the clamp took hold, and then settled to 1.64 to 1.73 V on the four taps. The limit is 1.95 V.

## Cause

The slow node was the mirror gate Y. With W=8 L=20, the two gates put about 0.5 pF between Y and VOUT, so Y rose with VOUT while the tail was off. The pfet bias chain charges its own gate area (about 1.7 pF, estimated) through 20 nA, so the tail came up only when VOUT was near 1.5 V, about 30 us into a 0.1 V/us ramp. From then on the pair had to pull Y about 0.9 V below VOUT on 10 to 15 nA, which took about 100 us. Until Y got there, p4 sourced nothing and xb pulled X down, so the clamp switched the shunt off while VOUT climbed past the trip. The Miller cap, the divider edge ratio and the shunt size were not the limit.

## Fix

The mirror was cut to W=2 L=5, so Y follows within a few microseconds. A 17 x 17 um MIM cap from VOUT to BN runs the tail on C dV/dt during the rise, before the chain is up. Without it, the Miller cap charges X with nothing to discharge it and the shunt turns on at about 1.3 V during the rise. A larger cap delays the shunt's turn-on past the trip (28 x 28 um gave 1.97 V in clamp_edge at tt), and a larger mirror does too (W=4 L=10 gave 1.94 to 2.17 V over the corners).

The clamp_edge bench (clamp alone, 5 V behind 650 kohm into 22 pF and 0.1 uA, stepped and ramped at 0.1 V/us) reproduces the failure in two seconds and is the quickest check of a change. In clamp_taps at tt the highest VOUT is then set by the pump ripple of about 0.25 V peak to peak, which rides on a mean near 1.8 V during the first 50 us and 1.7 to 1.75 V after it. The peak was 1.94 V with a 20 x 20 um cap and 1.91 V with 17 x 17 um, so the margin is small.

The smaller mirror costs about 30 mV of the worst 1 uA knee over 20 seeds (1.62 V at ss_cold).
