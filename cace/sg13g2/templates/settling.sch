v {xschem version=3.4.7 file_version=1.2
* CACE template of the settling testbench of the storage cell, sg13g2, for the settling parameter. written by python -m elmpac.cace sg13g2; run make cace rather than editing.
* Its code is benches/settling.sp.
}
G {}
K {}
V {}
S {}
E {}
T {storage cell settling of a 12.5 ns write against a 100 ns write} -400 -260 0 0 0.6 0.6 {}
T {the wells' bias rails, from the sizes table} -400 -160 0 0 0.4 0.4 {}
C {vsource.sym} -300 -60 0 0 {name=vvnw
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -300 -90 0 0 {name=l1
lab=vnw}
C {lab_pin.sym} -300 -30 0 0 {name=l2
lab=0}
C {pipeline_cell.sym} 200 0 0 0 {name=xups}
N 120 0 100 0 {lab=wups}
C {lab_pin.sym} 100 0 0 0 {name=l3
lab=wups}
N 280 0 300 0 {lab=rbus}
C {lab_pin.sym} 300 0 0 1 {name=l4
lab=rbus}
N 120 20 100 20 {lab=wen_s}
C {lab_pin.sym} 100 20 0 0 {name=l5
lab=wen_s}
N 120 40 100 40 {lab=wen_b_s}
C {lab_pin.sym} 100 40 0 0 {name=l6
lab=wen_b_s}
N 120 60 100 60 {lab=ren}
C {lab_pin.sym} 100 60 0 0 {name=l7
lab=ren}
N 120 80 100 80 {lab=ren_b}
C {lab_pin.sym} 100 80 0 0 {name=l8
lab=ren_b}
N 280 20 300 20 {lab=vnw}
C {lab_pin.sym} 300 20 0 1 {name=l9
lab=vnw}
N 280 40 300 40 {lab=0}
C {lab_pin.sym} 300 40 0 1 {name=l10
lab=0}
C {pipeline_cell.sym} 600 0 0 0 {name=xupl}
N 520 0 500 0 {lab=wupl}
C {lab_pin.sym} 500 0 0 0 {name=l11
lab=wupl}
N 680 0 700 0 {lab=rbus}
C {lab_pin.sym} 700 0 0 1 {name=l12
lab=rbus}
N 520 20 500 20 {lab=wen_l}
C {lab_pin.sym} 500 20 0 0 {name=l13
lab=wen_l}
N 520 40 500 40 {lab=wen_b_l}
C {lab_pin.sym} 500 40 0 0 {name=l14
lab=wen_b_l}
N 520 60 500 60 {lab=ren}
C {lab_pin.sym} 500 60 0 0 {name=l15
lab=ren}
N 520 80 500 80 {lab=ren_b}
C {lab_pin.sym} 500 80 0 0 {name=l16
lab=ren_b}
N 680 20 700 20 {lab=vnw}
C {lab_pin.sym} 700 20 0 1 {name=l17
lab=vnw}
N 680 40 700 40 {lab=0}
C {lab_pin.sym} 700 40 0 1 {name=l18
lab=0}
C {pipeline_cell.sym} 1000 0 0 0 {name=xdns}
N 920 0 900 0 {lab=wdns}
C {lab_pin.sym} 900 0 0 0 {name=l19
lab=wdns}
N 1080 0 1100 0 {lab=rbus}
C {lab_pin.sym} 1100 0 0 1 {name=l20
lab=rbus}
N 920 20 900 20 {lab=wen_s}
C {lab_pin.sym} 900 20 0 0 {name=l21
lab=wen_s}
N 920 40 900 40 {lab=wen_b_s}
C {lab_pin.sym} 900 40 0 0 {name=l22
lab=wen_b_s}
N 920 60 900 60 {lab=ren}
C {lab_pin.sym} 900 60 0 0 {name=l23
lab=ren}
N 920 80 900 80 {lab=ren_b}
C {lab_pin.sym} 900 80 0 0 {name=l24
lab=ren_b}
N 1080 20 1100 20 {lab=vnw}
C {lab_pin.sym} 1100 20 0 1 {name=l25
lab=vnw}
N 1080 40 1100 40 {lab=0}
C {lab_pin.sym} 1100 40 0 1 {name=l26
lab=0}
C {pipeline_cell.sym} 1400 0 0 0 {name=xdnl}
N 1320 0 1300 0 {lab=wdnl}
C {lab_pin.sym} 1300 0 0 0 {name=l27
lab=wdnl}
N 1480 0 1500 0 {lab=rbus}
C {lab_pin.sym} 1500 0 0 1 {name=l28
lab=rbus}
N 1320 20 1300 20 {lab=wen_l}
C {lab_pin.sym} 1300 20 0 0 {name=l29
lab=wen_l}
N 1320 40 1300 40 {lab=wen_b_l}
C {lab_pin.sym} 1300 40 0 0 {name=l30
lab=wen_b_l}
N 1320 60 1300 60 {lab=ren}
C {lab_pin.sym} 1300 60 0 0 {name=l31
lab=ren}
N 1320 80 1300 80 {lab=ren_b}
C {lab_pin.sym} 1300 80 0 0 {name=l32
lab=ren_b}
N 1480 20 1500 20 {lab=vnw}
C {lab_pin.sym} 1500 20 0 1 {name=l33
lab=vnw}
N 1480 40 1500 40 {lab=0}
C {lab_pin.sym} 1500 40 0 1 {name=l34
lab=0}
C {code_shown.sym} -400 400 0 0 {name=stimulus
only_toplevel=true
value="* storage cell settling of a 12.5 ns write against a 100 ns write
vdd vdd 0 \{vdd\}
vren ren 0 0
vrenb ren_b 0 \{vdd\}
vrbus rbus 0 \{vdd/2\}

* wen is on at t = 0, so the operating point writes the old level, and closes at 5.625 ns. The step
* window opens at 15.625 ns and closes at 28.125 ns (short) or 115.625 ns (long), with identical rising edges.
vwens wen_s 0 pwl(0 \{vdd\} 5n \{vdd\} 6.25n 0 15n 0 16.25n \{vdd\} 27.5n \{vdd\} 28.75n 0)
vwenbs wen_b_s 0 pwl(0 0 5n 0 6.25n \{vdd\} 15n \{vdd\} 16.25n 0 27.5n 0 28.75n \{vdd\})
vwenl wen_l 0 pwl(0 \{vdd\} 5n \{vdd\} 6.25n 0 15n 0 16.25n \{vdd\} 115n \{vdd\} 116.25n 0)
vwenbl wen_b_l 0 pwl(0 0 5n 0 6.25n \{vdd\} 15n \{vdd\} 16.25n 0 115n 0 116.25n \{vdd\})

* sources stepping as the window opens, one from below and one from above, through 2 kOhm
* The control section sets the levels of each step.
vup up 0 pwl(0 0.3 15n 0.3 16.25n 0.3)
vdn dn 0 pwl(0 0.3 15n 0.3 16.25n 0.3)
rups up wups 2k
rupl up wupl 2k
rdns dn wdns 2k
rdnl dn wdnl 2k"}
C {code_shown.sym} 1000 400 0 0 {name=measurement
only_toplevel=true
value=".control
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
* CACE result file: volts, seconds, hertz and farads, the figures on the first row
* the worst step again, for its waveform
alter @vup[pwl] = [ 0 $&worst_from_v 15n $&worst_from_v 16.25n $&worst_to_v ]
tran 0.1n 121n 0 0.1n
let cace_time = time
let cace_st = v(xups.st)
let cace_source = v(up)
let cace_error = const.error_mv * 0.001
let cace_first = 1
let cace_k = 0
while cace_k < length(cace_time)
  let cace_row_time = cace_time[cace_k]
  let cace_row_st = cace_st[cace_k]
  let cace_row_source = cace_source[cace_k]
  if cace_row_time >= 1.4e-08 & cace_row_time <= 4e-08
    if cace_first
      echo \\"$&cace_row_time $&cace_row_st $&cace_row_source $&cace_error\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      let cace_first = 0
    else
      echo \\"$&cace_row_time $&cace_row_st $&cace_row_source\\" >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
  end
  let cace_k = cace_k + 1
end
.endc"}
C {code_shown.sym} -400 -700 0 0 {name=setup
only_toplevel=true
value="* models, supply and temperature of the corner point, and the pipeline_cell netlist
.lib CACE\{root\}/cace/sg13g2/corners.spice CACE\{corner\}
.option seed=1
.include CACE\{DUT_path\}"}
