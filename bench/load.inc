* bench load on VOUT, outside the IP
* the sink only draws once its node is a few tens of millivolts up, so a run starts at
* VOUT = 0 and no junction on VOUT is forward-biased by the bench at the operating point
.subckt sink OUT VSS current=1u
bsink OUT VSS i = {current} * (1 - exp(-max(v(OUT, VSS), 0) / 20m))
.ends sink
