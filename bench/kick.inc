* start kick: seeded gaussian current into each phase, sigma set by the noise run
* 50 ns steps band the kick to 10 MHz, where the noise run stops too; shorter steps
* set breakpoints that cost four times the run time
.param kick=100n
ikicka PHA 0 dc 0 trrandom(2 50n 0 {kick} 0)
ikickb PHB 0 dc 0 trrandom(2 50n 0 {kick} 0)

* kick sizing: a copy of the core at its input bias, drain current read by a
* noiseless current-controlled source (a resistor would add its own noise)
vkickbias kickbias 0 dc {vdd} ac 1
xkickcore kickbias kickla kicklb kickbias kickbias 0 esro
vkicksense kickla kickbias 0
vkicksenseb kicklb kickbias 0
hkick kickout 0 vkicksense 1
