# Clamp level at the ends of the temperature range

The clamp's trip is set by a pair of nfet_01v8 (xa) and nfet_01v8_lvt (xb) whose gates span two drops of the 20-diode divider (N7 - N5, VOUT/10). In weak inversion the pair balances where

    V(N7) - V(N5) = (Vth_a - Vth_b) + n UT ln(K),  K = (Wb / Wa) / (xp4 / xp3)

With Wb / Wa = 6 and a mirror ratio of 1 / 2.35, K is 14 and the right-hand side is about 0.16 V. The threshold difference falls by about 0.3 mV/K at L = 1.8 um and the ptat term rises by about as much, so the clamp's level moves by less than 8 mV over 0 to 70 C at every process corner.

## Fault
The former clamp compared one drop (N5 - N4, VOUT/20) with the threshold difference alone at L = 1.3 um. That difference falls steeply with temperature, while the process moves it the other way, so the shifts added at ff 0 C and ss 70 C. The clamp's 1 uA point was 1.871, 1.753 and 1.564 V at tt and 0, 27 and 70 C, and spread from 1.375 V (ss, 70 C) to 2.030 V (ff, 0 C). In clamp_taps VOUT peaked at 2.19 to 2.20 V at ff 0 C and 2.02 to 2.03 V at tt 0 C, against 1.95 V. In the whole circuit at ss 70 C, 200 mV and 1 uA the clamp held VOUT at 1.399 V, below the 1.4 V floor.

## Threshold difference against length
Vgs of single devices at a matched density (40 pA per square, source at 0.1 V, body at ground) gave the difference below. The change from 0 to 70 C is at tt.

| L (um) | tt 27 C | ss 27 C | ff 27 C | Change from 0 to 70 C |
|---|---|---|---|---|
| 0.5 | 92.1 mV | 84.5 mV | 99.7 mV | -6.9 mV |
| 1.0 | 87.6 mV | 81.7 mV | 93.4 mV | -11.3 mV |
| 1.3 | 83.0 mV | 77.6 mV | 88.3 mV | -17.6 mV |
| 1.6 | 80.4 mV | 75.4 mV | 85.4 mV | -21.3 mV |
| 2.0 | 78.4 mV | 73.7 mV | 83.1 mV | -24.4 mV |

A ptat term large enough to cancel the slope also sets the level, which is nearly that of the difference extrapolated to 0 K. Over two drops this gave 1.50 V at L = 1.3 um (K = 10, still rising by 0.3 mV/K), 1.60 V at 1.6 um (K = 15) and 1.73 V at 2.0 um (K = 21). L = 1.8 um with K = 14 is flat and sits in the middle of the window between the 1.4 V floor and the 1.95 V limit of clamp_taps.

## Start-up
The ratio K only holds in weak inversion. During a fast edge the tail runs on the current of xcbn and the pair moves toward moderate inversion, where the same K needs a larger span, so the trip rises with the tail current. With the former 17 x 17 um xcbn, clamp_edge reached 2.01 V at tt and 2.20 V at ff_hot. The edge feed was cut to 6 x 6 um and the Miller cap raised from 7 x 7 to 9 x 9 um, which turns the shunt on earlier during the rise.

With an 8 x 8 um Miller cap clamp_edge peaked only 25 to 50 mV above the final level, but in clamp_taps at ff_hot the cycle average still rose to 1.82 V about 20 us into the start-up, and the ripple on it gave a peak of 1.957 V. The 9 x 9 um cap removes that overshoot (1.83 V peak, the ripple on the settled level, in the first 150 us of the same bench). Its cost is a slower rise: in clamp_edge VOUT waits near 1.3 V for about 40 us at ss_cold and reaches its final level after about 100 us, while in clamp_taps at ss_cold it passes 1.53 V at 30 us.

A wider pair at the same K (W = 80 and 480 um) was tried to keep it in weak inversion during the edge. It overshot more (2.28 V at ff_hot), because its gate and drain charge slow X further.

## Divider caps
The pair's gates now load N7 (xa, 72 um2) and N5 (xb, 432 um2). The caps from VOUT were retrimmed in the Thevenin deck of clamp_edge held for 4 ms at ss_cold, as in the design note "clamp_taps: VOUT crept at the end of the hold at ss_cold". With 5.7 x 5.7 um to N7 and 10 x 10 um to N5, N7 / VOUT and (N7 - N5) / VOUT read 0.346 and 0.1002 at 300 us against 0.350 and 0.1000 at DC, and VOUT moves from 1.5638 V at 300 us to 1.5671 V at 4 ms, 0.07 mV over the last 100 us of a 3.5 ms hold. xcu7 is the sensitive cap: 5.6 and 6.0 um move VOUT at 300 us by +13 and -39 mV.

## Results
Figures of commit 0bafcf8. The DC points come from a scratch deck that loads the kit as signoff does (ss with R and C high, ff with R and C low, tt nominal) and sweeps the clamp in 5 mV steps. The phase margin is `signoff sim signoff/rigstart.toml clamp_loop`. clamp_taps is `signoff sim signoff/rigstart.toml clamp_taps --samples 0` with the corner's passives and `--at temp` where the temperature is not the corner's own.

| Crossing | 1 uA point | 10 uA point | 20 uA point | clamp_loop pm_deg | clamp_taps vout_max_v |
|---|---|---|---|---|---|
| ss 0 C (ss_cold) | 1.561 V | 1.575 V | 1.579 V | 93.74 | 1.683 V |
| ss 27 C | 1.558 V | 1.573 V | 1.578 V | 93.75 | not run |
| ss 70 C | 1.553 V | 1.571 V | 1.578 V | 93.77 | 1.681 V |
| tt 0 C | 1.636 V | 1.649 V | 1.654 V | 94.17 | 1.757 V |
| tt 27 C (tt) | 1.635 V | 1.650 V | 1.656 V | 94.24 | 1.766 V |
| tt 70 C | 1.635 V | 1.653 V | 1.659 V | 94.26 | not run |
| ff 0 C | 1.705 V | 1.719 V | 1.724 V | 92.63 | 1.838 V |
| ff 27 C | 1.707 V | 1.723 V | 1.728 V | 93.02 | not run |
| ff 70 C (ff_hot) | 1.710 V | 1.729 V | 1.735 V | 93.34 | 1.843 V |

Over 20 mismatch seeds (MC_MM_SWITCH on, seeds 1 to 20) the 5 uA point at ss 70 C spans 1.507 to 1.593 V (sigma 23 mV) and the 20 uA point at ff 0 C spans 1.673 to 1.748 V (sigma 20 mV). The former clamp's 10 uA point spread over 120 mV at ff 0 C.

The settled 13-stage VOUT of clamp_taps and its drift_13_mv are:

| Crossing | vout_13_v | drift_13_mv |
|---|---|---|
| ss 0 C (ss_cold) | 1.5634 V | -0.01 |
| ss 70 C | 1.5655 V | -0.00 |
| tt 0 C | 1.6327 V | 0.23 |
| tt 27 C (tt) | 1.6428 V | -0.09 |
| ff 0 C | 1.7088 V | 0.23 |
| ff 70 C (ff_hot) | 1.7239 V | -0.38 |

The highest VOUT is now the ripple on the settled level, at every tap. On commit 29bbdc4 (8 x 8 um Miller cap) the same runs gave 1.897, 1.831 and 1.957 V.

clamp_edge on 0bafcf8 at tt, ss_cold and ff_hot reads step_max_v 1.637, 1.563 and 1.722 V, step_10us_v 1.337, 1.300 and 1.497 V, and ramp_40us_v 1.372, 1.309 and 1.576 V. Every peak equals the final level.

The clamp now conducts near 1.55 V at ss, so its current at 1.55 and 1.60 V rises there. clamp_iv on 0bafcf8 reads:

| Corner | i_155_na | i_160_na | i_vout_na | Before (381ec5d) |
|---|---|---|---|---|
| tt | 41.8 | 50.0 | 37.1 (1.5 V) | 41.1 / 45.8 / 36.7 |
| ss_cold | 128.7 | 118580 | 2.36 (0.9 V) | 31.0 / 35.0 / 2.26 |
| ff_hot | 68.4 | 81.6 | 1441200 (1.95 V) | 59.6 / 67.8 / 501750 |

At ff_hot the corner's 1.95 V lies above the clamp's level before and after the change.

## Not run
clamp_taps was not run at ss 27 C, tt 70 C and ff 27 C, and no crossing was run with mismatch in clamp_taps, clamp_edge or clamp_loop. The mismatch seeds of the DC points were run only at ss 70 C and ff 0 C, in the scratch deck. clamp_edge was run only at the three project corners on 0bafcf8. The whole circuit at 200 mV and 1 uA (system bench) and the model bench with its clamp term were not run, so the locked VOUT at ss 70 C and the model's agreement with the new level are not known.
