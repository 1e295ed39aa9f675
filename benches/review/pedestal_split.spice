pedestal of each half of the write switch
* the pedestal bench with both devices, the nmos alone and the pmos alone

vdd vdd 0 {vdd}
vren ren 0 0
vrenb ren_b 0 {vdd}
vrbus rbus 0 {vdd/2}
voff off 0 0
voffb off_b 0 {vdd}

* the enables of pedestal.sp
vwen wen 0 pwl(0 {vdd} 5n {vdd} 6.25n 0 15n 0 16.25n {vdd} 27.5n {vdd} 28.75n 0)
vwenb wen_b 0 pwl(0 0 5n 0 6.25n {vdd} 15n {vdd} 16.25n 0 27.5n 0 28.75n {vdd})

vmid mid 0 {vdd/2}
rboth mid wboth 2k
rn mid wn 2k
rp mid wp 2k
xboth wboth rbus wen wen_b ren ren_b vdd 0 pipeline_cell
xn wn rbus wen off_b ren ren_b vdd 0 pipeline_cell
xp wp rbus off wen_b ren ren_b vdd 0 pipeline_cell

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
tran 0.1n 34n 0 0.1n
let both = 1e3 * (v(xboth.st) - v(mid))
let nmos = 1e3 * (v(xn.st) - v(mid))
let pmos = 1e3 * (v(xp.st) - v(mid))
meas tran pedestal_mv find both at=33.125n
meas tran pedestal_n_mv find nmos at=33.125n
meas tran pedestal_p_mv find pmos at=33.125n
.endc
.end
