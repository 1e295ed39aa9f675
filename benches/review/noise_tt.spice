noise sampled at the closing edge, tt
* case 3: v(st) noise with the write switch on and at its closing point, tt

* tt models, nominal caps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/sky130/netlist/pipeline_cell.spice

.param vdd=1.8
.temp 27

vdd vdd 0 {vdd}
vw wbus 0 dc {vdd/2} ac 1
vwen wen 0 {vdd}
vwenb wen_b 0 0
vren ren 0 0
vrenb ren_b 0 {vdd}
vrbus rbus 0 {vdd/2}
xdut wbus rbus wen wen_b ren ren_b vdd 0 pipeline_cell

.control
set num_threads=1
set vdd = 1.8
* kT/C of the MIM alone, 300.15 K
op
let c_mim_ff = 1e15 * @c.xdut.xc.c1[capacitance]
let ktc_uv = 1e6 * sqrt(1.380649e-23 * 300.15 / (1e-15 * c_mim_ff))
print c_mim_ff ktc_uv

* switch fully on
noise v(xdut.st) vw dec 50 1k 100g
let noise_on_uv = 1e6 * onoise_total
print noise_on_uv

* closing point: wen falls and wen_b rises as its mirror, wen_b = vdd - wen.
* The switch stops tracking where R*C at st reaches 1 ns, the time the
* 1 ns edge needs for 0.8 vdd, so find |v(st)/v(wbus)| = 1/sqrt(2) at 159 MHz.
set lo = 0.9
set hi = 1.8
repeat 24
  let x = ($lo + $hi) / 2
  let xb = $vdd - x
  set xs = "$&x"
  set xbs = "$&xb"
  alter vwen dc = $xs
  alter vwenb dc = $xbs
  ac lin 1 159.1549e6 159.1549e6
  let h = mag(v(xdut.st))
  if h < 0.70710678
    set lo = "$xs"
  else
    set hi = "$xs"
  end
end
alter vwen dc = $hi
let xb = $vdd - $hi
set xbs = "$&xb"
alter vwenb dc = $xbs
ac dec 50 1k 100g
meas ac f3db when vdb(xdut.st)=-3.0103
let wen_close_v = $hi
let tau_ns = 1e9 / (2 * pi * f3db)
print wen_close_v tau_ns
noise v(xdut.st) vw dec 50 1k 100g
let noise_close_uv = 1e6 * onoise_total
print noise_close_uv
.endc
.end
