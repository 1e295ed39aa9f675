read through the read switch, ss_hot
* case 1: the 1 um read gate against the old 0.42/0.15 nmos read switch

* the cell as built, with the old nmos-only read switch
.subckt pipeline_cell_nread wbus rbus wen wen_b ren ren_b vdd vss
XMWN wbus wen st vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 m=4
XMWP wbus wen_b st vdd sky130_fd_pr__pfet_01v8 W=3 L=0.16 m=4
XMRN rbus ren st vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XC st vss sky130_fd_pr__cap_mim_m3_1 W=12.16 L=10.615 MF=1
.ends pipeline_cell_nread

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd vdd 0 {vdd}
* write 5 to 17.5 ns, read 30 to 42.5 ns, 1 ns edges (10 to 90 %)
vwen wen 0 pwl(0 0 4.375n 0 5.625n {vdd} 16.875n {vdd} 18.125n 0)
vwenb wen_b 0 pwl(0 {vdd} 4.375n {vdd} 5.625n 0 16.875n 0 18.125n {vdd})
vren ren 0 pwl(0 0 29.375n 0 30.625n {vdd} 41.875n {vdd} 43.125n 0)
vrenb ren_b 0 pwl(0 {vdd} 29.375n {vdd} 30.625n 0 41.875n 0 43.125n {vdd})
* precharge opens at 25 ns
vpre pre 0 pwl(0 1 25n 1 25.1n 0)
vhalf half 0 {vdd/2}
.model spre sw vt=0.5 vh=0 ron=10 roff=1e15

vhi whi 0 {vdd-0.3}
vlo wlo 0 0.3

* rbus 100 fF, 16 idle read switches and the amplifier input
xtg_hi whi rtg_hi wen wen_b ren ren_b vdd 0 pipeline_cell
ctg_hi rtg_hi 0 100f
stg_hi rtg_hi half pre 0 spre
xn_hi whi rn_hi wen wen_b ren ren_b vdd 0 pipeline_cell_nread
cn_hi rn_hi 0 100f
sn_hi rn_hi half pre 0 spre
xtg_lo wlo rtg_lo wen wen_b ren ren_b vdd 0 pipeline_cell
ctg_lo rtg_lo 0 100f
stg_lo rtg_lo half pre 0 spre
xn_lo wlo rn_lo wen wen_b ren ren_b vdd 0 pipeline_cell_nread
cn_lo rn_lo 0 100f
sn_lo rn_lo half pre 0 spre

.control
set num_threads=1
tran 0.01n 42n 0 0.1n
* st before ren rises, rbus as ren starts to fall
meas tran tg_hi_st_v find v(xtg_hi.st) at=29n
meas tran tg_hi_rbus_v find v(rtg_hi) at=41.875n
let tg_hi_d = 1e3 * (v(xtg_hi.st) - v(rtg_hi))
meas tran tg_hi_gap_mv find tg_hi_d at=41.875n
meas tran n_hi_st_v find v(xn_hi.st) at=29n
meas tran n_hi_rbus_v find v(rn_hi) at=41.875n
let n_hi_d = 1e3 * (v(xn_hi.st) - v(rn_hi))
meas tran n_hi_gap_mv find n_hi_d at=41.875n
meas tran tg_lo_st_v find v(xtg_lo.st) at=29n
meas tran tg_lo_rbus_v find v(rtg_lo) at=41.875n
let tg_lo_d = 1e3 * (v(xtg_lo.st) - v(rtg_lo))
meas tran tg_lo_gap_mv find tg_lo_d at=41.875n
meas tran n_lo_st_v find v(xn_lo.st) at=29n
meas tran n_lo_rbus_v find v(rn_lo) at=41.875n
let n_lo_d = 1e3 * (v(xn_lo.st) - v(rn_lo))
meas tran n_lo_gap_mv find n_lo_d at=41.875n
.endc
.end
