# Icarus $isunknown on a concatenation

The first run of rtl/tb_cal_fsm.sv reported an unknown output on every clock, although every output printed as 0 or 1. Icarus Verilog 13 returns 1 from `$isunknown` on a concatenation even when every bit is known, while it answers correctly for a single vector. The bench now tests `^{...} === 1'bx`, and bench/fsm_reset.sv compares each bit with 0 and 1.
