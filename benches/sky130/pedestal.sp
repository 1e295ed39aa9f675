storage cell pedestal at mid-supply
* Written by `python -m elmpac.benches sky130` from benches/pedestal.sp and sizes_sky130.toml; rerun it rather than editing.

vdd vdd 0 {vdd}
* the wells' bias rails, from the sizes table; each follows the corner's supply
vvnw vnw 0 {vdd-0.2}
vvpw vpw 0 0.3
vren ren 0 0
vrenb ren_b 0 {vdd}
vrbus rbus 0 {vdd/2}

* wen is on at t = 0, so the operating point writes the level, and closes at 5.625 ns. The write
* window runs from 15.625 ns to 28.125 ns.
vwen wen 0 pwl(0 {vdd} 5n {vdd} 6.25n 0 15n 0 16.25n {vdd} 27.5n {vdd} 28.75n 0)
vwenb wen_b 0 pwl(0 0 5n 0 6.25n {vdd} 15n {vdd} 16.25n 0 27.5n 0 28.75n {vdd})

vmid mid 0 {vdd/2}
rmid mid wbus 2k
xdut wbus rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
tran 0.1n 34n 0 0.1n

* held value 5 ns after the window, in mV from the source
let held = 1e3 * (v(xdut.st) - v(mid))
meas tran pedestal_mv find held at=33.125n > meas.log
print pedestal_mv
.endc
.end
