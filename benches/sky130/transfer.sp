storage cell transfer over the signal range
* Written by `python -m elmpac.benches sky130` from benches/transfer.sp and sizes_sky130.toml; rerun it rather than editing.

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

* 13 levels evenly spaced from 0.3 V to VDD - 0.3 V, each through 2 kOhm
v0 l0 0 0.3
v1 l1 0 {0.3+1*(vdd-0.6)/12}
v2 l2 0 {0.3+2*(vdd-0.6)/12}
v3 l3 0 {0.3+3*(vdd-0.6)/12}
v4 l4 0 {0.3+4*(vdd-0.6)/12}
v5 l5 0 {0.3+5*(vdd-0.6)/12}
v6 l6 0 {0.3+6*(vdd-0.6)/12}
v7 l7 0 {0.3+7*(vdd-0.6)/12}
v8 l8 0 {0.3+8*(vdd-0.6)/12}
v9 l9 0 {0.3+9*(vdd-0.6)/12}
v10 l10 0 {0.3+10*(vdd-0.6)/12}
v11 l11 0 {0.3+11*(vdd-0.6)/12}
v12 l12 0 {vdd-0.3}
r0 l0 w0 2k
r1 l1 w1 2k
r2 l2 w2 2k
r3 l3 w3 2k
r4 l4 w4 2k
r5 l5 w5 2k
r6 l6 w6 2k
r7 l7 w7 2k
r8 l8 w8 2k
r9 l9 w9 2k
r10 l10 w10 2k
r11 l11 w11 2k
r12 l12 w12 2k
x0 w0 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x1 w1 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x2 w2 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x3 w3 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x4 w4 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x5 w5 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x6 w6 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x7 w7 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x8 w8 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x9 w9 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x10 w10 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x11 w11 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell
x12 w12 rbus wen wen_b ren ren_b vnw 0 vpw pipeline_cell

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
tran 0.1n 34n 0 0.1n

* pedestals in mV, 5 ns after the window
let pedestal = vector(13)
let k = 0
while k < 13
  set cell = "$&k"
  let held = 1e3 * (v(x{$cell}.st) - v(l{$cell}))
  meas tran held_mv find held at=33.125n > meas.log
  let pedestal[$cell] = held_mv
  let k = k + 1
end

* least-squares line of the pedestals against the level
let level = 0.3 + (@vdd[dc] - 0.6) / 12 * vector(13)
let level_mean = mean(level)
let pedestal_mean = mean(pedestal)
let slope = mean((level - level_mean) * (pedestal - pedestal_mean)) / mean((level - level_mean) ^ 2)
let residual = pedestal - pedestal_mean - slope * (level - level_mean)
let deviation_mv = vecmax(abs(residual))
let pedestal_min_mv = vecmin(pedestal)
let pedestal_max_mv = vecmax(pedestal)
print level pedestal residual
print pedestal_min_mv pedestal_max_mv
print deviation_mv
.endc
.end
