storage cell read onto a precharged, loaded read bus
* Written by `python -m elmpac.benches sky130` from benches/read.sp and sizes_sky130.toml; rerun it rather than editing.

vdd vdd 0 {vdd}
* the wells' bias rails, from the sizes table; each follows the corner's supply
vvnw vnw 0 {vdd-0.2}
vvpw vpw 0 0.3

* wen is on at t = 0, so the operating point writes the level, and closes at 5.625 ns. The write
* window runs from 15.625 ns to 28.125 ns, and ren rises at 40.625 ns.
vwen wen 0 pwl(0 {vdd} 5n {vdd} 6.25n 0 15n 0 16.25n {vdd} 27.5n {vdd} 28.75n 0)
vwenb wen_b 0 pwl(0 0 5n 0 6.25n {vdd} 15n {vdd} 16.25n 0 27.5n 0 28.75n {vdd})
vren ren 0 pwl(0 0 40n 0 41.25n {vdd})
vrenb ren_b 0 pwl(0 {vdd} 40n {vdd} 41.25n 0)

* written level through 2 kOhm, set by the control section
vlevel level 0 0.3
rlevel level wbus 2k

* The read bus is precharged to VDD/2 through 100 ohm, which lets go at 38 ns, and is loaded by
* 100 fF, the read amplifier's input.
vhalf half 0 {vdd/2}
vprecharge precharge 0 pwl(0 1 37.9n 1 38n 0)
bprecharge rbus half i = 0.01 * v(precharge) * (v(rbus) - v(half))
cload rbus 0 100f

xdut wbus rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
save v(rbus) v(xdut.st)

* levels every 100 mV from 0.3 V, and VDD - 0.3 V
let top = @vdd[dc] - 0.3
let n_grid = floor((top - 0.3) / 0.1 + 1e-6) + 1
let on_grid = abs(top - 0.3 - 0.1 * (n_grid - 1)) lt 1e-6
let worst = 0
let worst_level = 0
let k = 0
while k < n_grid + 1
  let written = 0.3 + 0.1 * k
  if k = n_grid
    let written = top
  end
  let skip = (k eq n_grid) * on_grid
  let k = k + 1
  if skip
    continue
  end

  alter vlevel dc = $&written
  tran 0.1n 53.2n 0 0.1n

  * rbus against st 12.5 ns after ren rises, in mV
  let gap = 1e3 * (v(rbus) - v(xdut.st))
  meas tran gap_mv find gap at=53.125n > meas.log
  let read_error = abs(gap_mv)
  if read_error > worst
    let const.worst = read_error
    let const.worst_level = written
  end
  echo read $&written V: $&gap_mv mV
  destroy all
end

let error_mv = worst
let worst_level_v = worst_level
print error_mv
print worst_level_v
.endc
.end
