storage cell droop over 3.2 us with the buses swinging
* Written by `python -m elmpac.benches sky130` from benches/droop.sp and sizes_sky130.toml; rerun it rather than editing.

vdd vdd 0 {vdd}
* the wells' bias rails, from the sizes table; each follows the corner's supply
vvnw vnw 0 {vdd-0.2}
vvpw vpw 0 0.3
vren ren 0 0
vrenb ren_b 0 {vdd}

* wen is on at t = 0, so the operating point writes the level, and closes at 5.625 ns. The write
* window runs from 15.625 ns to 28.125 ns.
vwen wen 0 pwl(0 {vdd} 5n {vdd} 6.25n 0 15n 0 16.25n {vdd} 27.5n {vdd} 28.75n 0)
vwenb wen_b 0 pwl(0 0 5n 0 6.25n {vdd} 15n {vdd} 16.25n 0 27.5n 0 28.75n {vdd})

* both buses at the written level until 10 ns after the window, then at the opposite level
vlo lo 0 pwl(0 0.3 37.5n 0.3 38.75n {vdd-0.3})
vhi hi 0 pwl(0 {vdd-0.3} 37.5n {vdd-0.3} 38.75n 0.3)
rlo lo wlo 2k
rhi hi whi 2k
xlo wlo lo wen wen_b ren ren_b vnw 0 vpw pipeline_cell
xhi whi hi wen wen_b ren ren_b vnw 0 vpw pipeline_cell

* written levels
vreflo reflo 0 0.3
vrefhi refhi 0 {vdd-0.3}

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
save v(xlo.st) v(xhi.st) v(reflo) v(refhi)
* ngspice has one maximum step per run, so the hold also runs at the 0.1 ns that the edges need.
tran 0.1n 3228.125n 0 0.1n

* st from its written level in mV, held value 5 ns after the window, then the worst change to 3.2 us after it
let dlo = 1e3 * (v(xlo.st) - v(reflo))
let dhi = 1e3 * (v(xhi.st) - v(refhi))
meas tran held_lo find dlo at=33.125n > meas.log
meas tran held_hi find dhi at=33.125n > meas.log
let change_lo = abs(dlo - held_lo)
let change_hi = abs(dhi - held_hi)
meas tran droop_lo max change_lo from=33.125n to=3228.125n > meas.log
meas tran droop_hi max change_hi from=33.125n to=3228.125n > meas.log
let droop_mv = droop_lo
if droop_hi > droop_lo
  let droop_mv = droop_hi
end
print held_lo held_hi droop_lo droop_hi
print droop_mv
.endc
.end
