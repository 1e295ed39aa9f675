read of 0.6 V at ss_hot against the read gate's time constant
* the read bench for one level, with the small-signal resistance of the read gate where st and rbus meet

vdd vdd 0 {vdd}

* the enables and precharge of read.sp
vwen wen 0 pwl(0 {vdd} 5n {vdd} 6.25n 0 15n 0 16.25n {vdd} 27.5n {vdd} 28.75n 0)
vwenb wen_b 0 pwl(0 0 5n 0 6.25n {vdd} 15n {vdd} 16.25n 0 27.5n 0 28.75n {vdd})
vren ren 0 pwl(0 0 40n 0 41.25n {vdd})
vrenb ren_b 0 pwl(0 {vdd} 40n {vdd} 41.25n 0)
vlevel level 0 0.6
rlevel level wbus 2k
vhalf half 0 {vdd/2}
vprecharge precharge 0 pwl(0 1 37.9n 1 38n 0)
bprecharge rbus half i = 0.01 * v(precharge) * (v(rbus) - v(half))
cload rbus 0 100f
xdut wbus rbus wen wen_b ren ren_b vdd 0 pipeline_cell

* the same cell with the read gate on and both sides held at 0.585 V through inductors
* A dc test current would drop tens of millivolts across 40 kOhm, so the resistance is taken from an ac probe.
von on 0 {vdd}
voffb off_b 0 0
vmeet meet 0 0.585
lst meet xac.st 1e6
lrb meet rbac 1e6
iac 0 rbac dc 0 ac 1
cloadac rbac 0 100f
xac meet rbac 0 on on off_b vdd 0 pipeline_cell

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
tran 0.1n 53.2n 0 0.1n
let gap = 1e3 * (v(rbus) - v(xdut.st))
meas tran gap_mv find gap at=53.125n
meas tran gap_44 find gap at=44n
meas tran gap_52 find gap at=52n
let tau_tail_ns = 8 / ln(gap_44 / gap_52)
print tau_tail_ns

* R C_st from v(rbus) / v(st) = 1 + j w R C_st, then C_st from the real part of the admittance at rbus
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let y = 1 / v(rbac)
let rc = imag(v(rbac) / v(xac.st)) / w
let c_st = real(y) * (1 + (w * rc) ^ 2) / (w ^ 2 * rc)
let c_bus = imag(y) / w - c_st / (1 + (w * rc) ^ 2)
let r_read_ohm = rc / c_st
let c_st_ff = 1e15 * c_st
let c_bus_ff = 1e15 * c_bus
let tau_hand_ns = 1e9 * rc * c_bus / (c_st + c_bus)
print r_read_ohm c_st_ff c_bus_ff tau_hand_ns
.endc
.end
