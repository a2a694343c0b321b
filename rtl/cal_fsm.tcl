yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(FSM_OUT)
set source [file join [file dirname [info script]] cal_fsm.sv]

read_liberty -lib $liberty
if {[info exists ::env(FSM_SETTLE_CLOCKS)]} {
    read_slang -G SETTLE_CLOCKS=$::env(FSM_SETTLE_CLOCKS) $source
} else {
    read_slang $source
}
hierarchy -check -top cal_fsm

# the stage register keeps its own encoding, which is smaller than one-hot here
synth -top cal_fsm -flatten -nofsm

# map to the kit cells, leaving out low-power, probe and zero-size variants
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *_0
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert

# the core alone, which the whole-circuit benches run in Icarus
yosys rename cal_fsm cal_fsm_core
write_verilog -noattr -noexpr -nohex -nodec $out/cal_fsm_core.v
write_json $out/cal_fsm_core.json
yosys rename cal_fsm_core cal_fsm

# port buffers, as the flow places them; the outputs drive the pump's and the
# sampler's switch gates
iopadmap -bits -inpad sky130_fd_sc_hd__buf_1 X:A -outpad sky130_fd_sc_hd__buf_2 A:X
opt_clean
check -assert

tee -q -o $out/cal_fsm.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/cal_fsm.v
write_json $out/cal_fsm.json
