.subckt clamp VOUT VSS
.ends clamp
