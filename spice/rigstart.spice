* rigstart top level
.subckt rigstart VIN VSS LA LB PHA PHB VOUT PGOOD TAP1 TAP0 LOCK CLK
xosc VIN LA LB PHA PHB VSS esro
xpump VIN PHA PHB BYP0 BYP1 BYP2 VOUT VSS pump
xclamp VOUT VSS clamp
xpgood VOUT PGOOD VSS pgood
xsampler VOUT RST SMPA SMPB MARGIN HA HB VSS sampler
xcomparator VOUT HB HA CMPCLK CMP VSS comparator
xfsm CLK PGOOD CMP TAP0 TAP1 LOCK BYP0 BYP1 BYP2 RST SMPA SMPB MARGIN CMPCLK VOUT VSS cal_fsm
.ends rigstart
