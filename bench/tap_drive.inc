* tap forcing: kit buffers supplied from VOUT drive the bypass gates
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xbyp0 BYP0IN 0 0 VOUT VOUT BYP0 sky130_fd_sc_hd__buf_2
xbyp1 BYP1IN 0 0 VOUT VOUT BYP1 sky130_fd_sc_hd__buf_2
xbyp2 BYP2IN 0 0 VOUT VOUT BYP2 sky130_fd_sc_hd__buf_2
