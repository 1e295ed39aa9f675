storage cell settling of a 12.5 ns write against a 100 ns write

vdd vdd 0 {vdd}
vren ren 0 0
vrenb ren_b 0 {vdd}
vrbus rbus 0 {vdd/2}

* wen is on at t = 0, so the operating point writes the old level, and closes at 5.625 ns. The step
* window opens at 15.625 ns and closes at 28.125 ns (short) or 115.625 ns (long), with identical rising edges.
vwens wen_s 0 pwl(0 {vdd} 5n {vdd} 6.25n 0 15n 0 16.25n {vdd} 27.5n {vdd} 28.75n 0)
vwenbs wen_b_s 0 pwl(0 0 5n 0 6.25n {vdd} 15n {vdd} 16.25n 0 27.5n 0 28.75n {vdd})
vwenl wen_l 0 pwl(0 {vdd} 5n {vdd} 6.25n 0 15n 0 16.25n {vdd} 115n {vdd} 116.25n 0)
vwenbl wen_b_l 0 pwl(0 0 5n 0 6.25n {vdd} 15n {vdd} 16.25n 0 115n 0 116.25n {vdd})

* sources stepping as the window opens, one from below and one from above, through 2 kOhm
* The control section sets the levels of each step.
vup up 0 pwl(0 0.3 15n 0.3 16.25n 0.3)
vdn dn 0 pwl(0 0.3 15n 0.3 16.25n 0.3)
rups up wups 2k
rupl up wupl 2k
rdns dn wdns 2k
rdnl dn wdnl 2k
xups wups rbus wen_s wen_b_s ren ren_b vdd 0 pipeline_cell
xupl wupl rbus wen_l wen_b_l ren ren_b vdd 0 pipeline_cell
xdns wdns rbus wen_s wen_b_s ren ren_b vdd 0 pipeline_cell
xdnl wdnl rbus wen_l wen_b_l ren ren_b vdd 0 pipeline_cell

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
save v(up) v(dn) v(xups.st) v(xupl.st) v(xdns.st) v(xdnl.st)

let supply = @vdd[dc]
let top = supply - 0.3
let n_grid = floor((top - 0.3) / 0.05 + 1e-6) + 1
let narrow = top - 0.3 lt 0.6 - 1e-6
let worst = 0
let worst_from = 0
let worst_to = 0

* Runs 0 to n_grid - 1 end every 50 mV from 0.3 V, the next two at VDD - 0.3 V and VDD/2,
* and the last three are the 0.6 V steps of a narrow range.
let k = 0
while k < n_grid + 5
  let skip = 0
  if k < n_grid
    let level = 0.3 + 0.05 * k
  end
  if k = n_grid
    let level = top
  end
  if k = n_grid + 1
    let level = supply / 2
  end
  if k < n_grid + 2
    let up_from = level - 0.6
    if up_from < 0.3
      let up_from = 0.3
    end
    let dn_from = level + 0.6
    if dn_from > top
      let dn_from = top
    end
    let up_to = level
    let dn_to = level
    * VDD - 0.3 V and VDD/2 run only where they are off the grid
    if k >= n_grid
      let skip = abs(level - 0.3 - 0.05 * floor((level - 0.3) / 0.05 + 0.5)) lt 1e-6
    end
  else
    let centre = 0.6
    if k = n_grid + 3
      let centre = supply / 2
    end
    if k = n_grid + 4
      let centre = top - 0.3
    end
    let up_from = centre - 0.3
    let up_to = centre + 0.3
    let dn_from = up_to
    let dn_to = up_from
    let skip = narrow eq 0
  end
  let k = k + 1
  if skip
    continue
  end

  alter @vup[pwl] = [ 0 $&up_from 15n $&up_from 16.25n $&up_to ]
  alter @vdn[pwl] = [ 0 $&dn_from 15n $&dn_from 16.25n $&dn_to ]
  tran 0.1n 121n 0 0.1n

  * held values 5 ns after each window closes, in mV from the source
  let held_ups = 1e3 * (v(xups.st) - v(up))
  let held_upl = 1e3 * (v(xupl.st) - v(up))
  let held_dns = 1e3 * (v(xdns.st) - v(dn))
  let held_dnl = 1e3 * (v(xdnl.st) - v(dn))
  meas tran ups find held_ups at=33.125n > meas.log
  meas tran upl find held_upl at=120.625n > meas.log
  meas tran dns find held_dns at=33.125n > meas.log
  meas tran dnl find held_dnl at=120.625n > meas.log
  let up_error = abs(ups - upl)
  let dn_error = abs(dns - dnl)
  * a zero step at either end of the range counts for nothing
  if abs(up_to - up_from) < 1e-6
    let up_error = 0
  end
  if abs(dn_to - dn_from) < 1e-6
    let dn_error = 0
  end
  * The worst step is kept in the const plot, which outlives each run's own.
  if up_error > worst
    let const.worst = up_error
    let const.worst_from = up_from
    let const.worst_to = up_to
  end
  if dn_error > worst
    let const.worst = dn_error
    let const.worst_from = dn_from
    let const.worst_to = dn_to
  end
  echo step $&up_from to $&up_to V: $&up_error mV, $&dn_from to $&dn_to V: $&dn_error mV
  * the long-window waveforms of the steps that end at either end of the range, for the RC comparison
  if abs(dn_to - 0.3) < 1e-6 & abs(dn_from - dn_to) > 1e-6
    wrdata settling_to_bottom.txt v(dn) v(xdnl.st)
  end
  if abs(up_to - top) < 1e-6 & abs(up_to - up_from) > 1e-6
    wrdata settling_to_top.txt v(up) v(xupl.st)
  end
  destroy all
end

let error_mv = worst
let worst_from_v = worst_from
let worst_to_v = worst_to
print error_mv
print worst_from_v
print worst_to_v
.endc
.end
