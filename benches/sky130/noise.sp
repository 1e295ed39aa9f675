storage cell sampled noise and kT/C of the held node
* Written by `python -m elmpac.benches sky130` from benches/noise.sp and sizes_sky130.toml; rerun it rather than editing.

vdd vdd 0 {vdd}
* the wells' bias rails, from the sizes table; each follows the corner's supply
vvnw vnw 0 {vdd-0.2}
vvpw vpw 0 0.3
vwen wen 0 {vdd}
vwenb wen_b 0 0
voff off 0 0
voffb off_b 0 {vdd}

* write switch on, 2 kOhm source at each level
vlo lo 0 dc 0.3 ac 1
vmid mid 0 dc {vdd/2} ac 1
vhi hi 0 dc {vdd-0.3} ac 1
rlo lo wlo 2k
rmid mid wmid 2k
rhi hi whi 2k
xlo wlo lo wen wen_b off off_b vnw 0 vpw pipeline_cell
xmid wmid mid wen wen_b off off_b vnw 0 vpw pipeline_cell
xhi whi hi wen wen_b off off_b vnw 0 vpw pipeline_cell

* both switches off, st held at the level for the operating point
* The top-level elements on xplo.st and the like join the cell's own st net. A misspelt node would be a
* new net, without a warning, and its capacitance would read near zero. The inductor ties st to its level
* at dc and is an open circuit at the probe frequency.
vplo plo 0 dc 0.3
vpmid pmid 0 dc {vdd/2}
vphi phi 0 dc {vdd-0.3}
rplo plo pwlo 2k
rpmid pmid pwmid 2k
rphi phi pwhi 2k
xplo pwlo plo off off_b off off_b vnw 0 vpw pipeline_cell
xpmid pwmid pmid off off_b off off_b vnw 0 vpw pipeline_cell
xphi pwhi phi off off_b off off_b vnw 0 vpw pipeline_cell
lplo plo xplo.st 1e6
lpmid pmid xpmid.st 1e6
lphi phi xphi.st 1e6
iplo 0 xplo.st dc 0 ac 1
ipmid 0 xpmid.st dc 0 ac 1
iphi 0 xphi.st dc 0 ac 1

.control
set num_threads=1
let noise = vector(3)
let c = vector(3)

* sampled noise at each level
noise v(xlo.st) vlo dec 50 1k 100g
let const.noise[0] = 1e6 * onoise_total
noise v(xmid.st) vmid dec 50 1k 100g
let const.noise[1] = 1e6 * onoise_total
noise v(xhi.st) vhi dec 50 1k 100g
let const.noise[2] = 1e6 * onoise_total

* held node capacitance from the probe current, 1 A at 1 MHz
ac lin 1 1meg 1meg
let const.c[0] = 1e15 * imag(1 / v(xplo.st)) / (2 * pi * 1e6)
let const.c[1] = 1e15 * imag(1 / v(xpmid.st)) / (2 * pi * 1e6)
let const.c[2] = 1e15 * imag(1 / v(xphi.st)) / (2 * pi * 1e6)
let noise_uv = vecmax(noise)
let c_st_ff = vecmin(c)
* $temp is the run's own temperature, from its .temp line
let ktc_uv = 1e6 * sqrt(1.380649e-23 * ($temp + 273.15) / (1e-15 * c_st_ff))
print noise c
print noise_uv
print ktc_uv
print c_st_ff
.endc
.end
