# fsm_supply ran past its time-out at ss_cold

In the CI run of 6112646 on all 8 cores, fsm_supply at ss_cold gave no figure: it had not finished after the bench's 20 minutes, so the spec check ended in error. The same run took 257 and 313 CPU-seconds at tt and ff_hot, against 124 and 87 in the CI run of 517ab68.

## Cause

The netlist and the bench did not change. On this machine every simulation took two to three times its earlier CPU (the system bench 1734 to 1788 s against 612 to 768 s in the CI run of 80b1e6a), and with eight runs side by side the ss_cold run, 434 CPU-seconds in the CI run of 517ab68, no longer fitted in 20 minutes.

## Fix

The bench's time-out in `signoff/rigstart.toml` is 45 minutes. fsm_supply at ss_cold alone (`signoff sim` on a24fa21, nothing else running) gave 0 failures in 816 CPU-seconds. The CI's CPU as a whole stays open as pending `ci_cpu`.
