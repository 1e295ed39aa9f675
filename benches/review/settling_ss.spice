settling at ss process and supply
* case 2: the settling bench at ss_hot, and at its process and supply at 27 C

.param vlo={vdd/2-0.3} vhi={vdd/2+0.3}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd vdd 0 {vdd}
vren ren 0 0
vrenb ren_b 0 {vdd}
vrbus rbus 0 {vdd/2}

* old level written 5 to 17.5 ns, step window from 30 ns, 1 ns edges (10 to 90 %)
* identical rises, only the falls move
vwen_s wen_s 0 pwl(0 0 4.375n 0 5.625n {vdd} 16.875n {vdd} 18.125n 0
+ 29.375n 0 30.625n {vdd} 41.875n {vdd} 43.125n 0)
vwenb_s wen_b_s 0 pwl(0 {vdd} 4.375n {vdd} 5.625n 0 16.875n 0 18.125n {vdd}
+ 29.375n {vdd} 30.625n 0 41.875n 0 43.125n {vdd})
vwen_l wen_l 0 pwl(0 0 4.375n 0 5.625n {vdd} 16.875n {vdd} 18.125n 0
+ 29.375n 0 30.625n {vdd} 129.375n {vdd} 130.625n 0)
vwenb_l wen_b_l 0 pwl(0 {vdd} 4.375n {vdd} 5.625n 0 16.875n 0 18.125n {vdd}
+ 29.375n {vdd} 30.625n 0 129.375n 0 130.625n {vdd})

* source steps as wen rises, 2 kOhm
vup up 0 pwl(0 {vlo} 29.375n {vlo} 30.625n {vhi})
vdn dn 0 pwl(0 {vhi} 29.375n {vhi} 30.625n {vlo})
rup_s up wup_s 2k
rup_l up wup_l 2k
rdn_s dn wdn_s 2k
rdn_l dn wdn_l 2k

xup_s wup_s rbus wen_s wen_b_s ren ren_b vdd 0 pipeline_cell
xup_l wup_l rbus wen_l wen_b_l ren ren_b vdd 0 pipeline_cell
xdn_s wdn_s rbus wen_s wen_b_s ren ren_b vdd 0 pipeline_cell
xdn_l wdn_l rbus wen_l wen_b_l ren ren_b vdd 0 pipeline_cell

.control
set num_threads=1
* held values 5 ns after each window closes, in mV from the source
tran 0.01n 136n 0 0.1n
let hu_s = 1e3 * (v(xup_s.st) - v(up))
let hu_l = 1e3 * (v(xup_l.st) - v(up))
let hd_s = 1e3 * (v(xdn_s.st) - v(dn))
let hd_l = 1e3 * (v(xdn_l.st) - v(dn))
meas tran up_s find hu_s at=47.5n
meas tran up_l find hu_l at=135n
meas tran dn_s find hd_s at=47.5n
meas tran dn_l find hd_l at=135n
let error_mv = max(abs(up_s - up_l), abs(dn_s - dn_l))
print error_mv
.endc
.end
