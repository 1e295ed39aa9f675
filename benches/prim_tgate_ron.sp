prim_tgate on-resistance over the signal range
* gates on, 1 uA from b to a

vdd vdd 0 {vdd}
vgn gn 0 {vdd}
vgp gp 0 0

* signal level
* The level steps by 10 mV from 0.3 V and its last point is clipped to vdd - 0.3 V, so both ends are swept.
vx x 0 0
ba a 0 v = min(0.3 + v(x), {vdd - 0.3})
.dc vx 0 {vdd - 0.591} 0.01

* test current
ib 0 b 1u

xdut a b gn gp vdd 0 prim_tgate

.control
set num_threads=1
* The drop is only a few millivolts, so the default tolerances are too coarse for it.
option reltol=1e-6 vntol=1e-12
run
let r = (v(b) - v(a)) / 1e-6
let ron_ohm = vecmax(r)
let ron_at_v = vecmax(v(a) * (r ge ron_ohm))
print ron_ohm
print ron_at_v
* the whole curve, for the RC comparison of the storage cell's settling
wrdata tgate_ron_curve.txt v(a) r
.endc
.end
