prim_mim capacitance of top to vss
* one ac point at 1 MHz

* An ac point gives C straight from the current, with no time step or initial condition to get wrong.
vt top 0 dc 0 ac 1
xdut top 0 prim_mim

.control
set num_threads=1
ac lin 1 1meg 1meg
* i(vt) flows into the source, hence the sign
let cap_ff = -imag(i(vt)) / (2 * pi * 1e6) * 1e15
print cap_ff
.endc
.end
