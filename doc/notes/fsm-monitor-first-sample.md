# monitor bench sampled A before the sense filter had settled

The first run of the reworked monitor bench at tt made two wrong decisions, both at the final compare of the first cycle, where VOUT was 0.5 % above the reference and the margin should have rejected it. HB stood 0.65 % above HA there, against 1.46 % below in the second cycle with the same divider settings. Sample A of the first cycle was held at 16 us while VOUT's ramp from zero ended at 8 us. The sense filter (2.7 us) lags a ramp of 1.5 V in 8 us by about 0.5 V, and 8 us later it was still about 26 mV (1.7 %) low, so HA held a low reference.

The first cycle now starts at 30 us, 8 time constants after the ramp, as the earlier bench's first sample at 40 us did. The FSM itself waits a whole settling window after PGOOD before sample A, so it does not meet this case.
