noise sampled at the closing edge
* case 3: v(st) noise with the write switch on and at its closing point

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
set kt = "1.380649e-23 * ($temp + 273.15)"
set cmim = "@c.xdut.xc.c1[capacitance]"
* st node capacitance, MIM and the four devices' source sides
set cdev = "@m.xdut.xmwn.msky130_fd_pr__nfet_01v8[css] + @m.xdut.xmwn.msky130_fd_pr__nfet_01v8[capbs] + @m.xdut.xmwp.msky130_fd_pr__pfet_01v8[css] + @m.xdut.xmwp.msky130_fd_pr__pfet_01v8[capbs] + @m.xdut.xmrn.msky130_fd_pr__nfet_01v8[css] + @m.xdut.xmrn.msky130_fd_pr__nfet_01v8[capbs] + @m.xdut.xmrp.msky130_fd_pr__pfet_01v8[css] + @m.xdut.xmrp.msky130_fd_pr__pfet_01v8[capbs]"

* switch fully on
op
set vdd = "$&v(vdd)"
let c_mim_ff = 1e15 * $cmim
let ktc_uv = 1e6 * sqrt($kt / $cmim)
let c_st_on_ff = 1e15 * ($cmim + $cdev)
let ktc_st_on_uv = 1e6 * sqrt($kt / ($cmim + $cdev))
print c_mim_ff ktc_uv c_st_on_ff ktc_st_on_uv
noise v(xdut.st) vw dec 50 1k 100g
let noise_on_uv = 1e6 * onoise_total
print noise_on_uv

* closing point, wen falling and wen_b = vdd - wen rising.
* The switch stops tracking where R*C at st reaches 1 ns, the time the
* edge takes for 0.8 vdd, so |v(st)/v(wbus)| = 1/sqrt(2) at 159 MHz.
let half = $vdd / 2
set lo = "$&half"
set hi = "$vdd"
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
let xb = $vdd - $hi
set xbs = "$&xb"
alter vwen dc = $hi
alter vwenb dc = $xbs
ac dec 50 1k 100g
meas ac f3db when vdb(xdut.st)=-3.0103
let wen_close_v = $hi
let tau_ns = 1e9 / (2 * pi * f3db)
print wen_close_v tau_ns
op
let c_st_close_ff = 1e15 * ($cmim + $cdev)
let ktc_st_close_uv = 1e6 * sqrt($kt / ($cmim + $cdev))
print c_st_close_ff ktc_st_close_uv
noise v(xdut.st) vw dec 50 1k 100g
let noise_close_uv = 1e6 * onoise_total
print noise_close_uv
.endc
.end
