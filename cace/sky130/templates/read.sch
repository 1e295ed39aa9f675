v {xschem version=3.4.7 file_version=1.2
* CACE template of the read testbench of the storage cell, sky130, for the read parameter. written by python -m elmpac.cace sky130; run make cace rather than editing.
* Its code is benches/read.sp.
}
G {}
K {}
V {}
S {}
E {}
T {storage cell read onto a precharged, loaded read bus} -400 -260 0 0 0.6 0.6 {}
T {the wells' bias rails, from the sizes table} -400 -160 0 0 0.4 0.4 {}
C {vsource.sym} -300 -60 0 0 {name=vvnw
value="\{vdd-0.2\}"
savecurrent=false}
C {lab_pin.sym} -300 -90 0 0 {name=l1
lab=vnw}
C {lab_pin.sym} -300 -30 0 0 {name=l2
lab=0}
C {vsource.sym} -300 90 0 0 {name=vvpw
value="0.3"
savecurrent=false}
C {lab_pin.sym} -300 60 0 0 {name=l3
lab=vpw}
C {lab_pin.sym} -300 120 0 0 {name=l4
lab=0}
C {pipeline_cell.sym} 200 0 0 0 {name=xdut}
N 120 0 100 0 {lab=wbus}
C {lab_pin.sym} 100 0 0 0 {name=l5
lab=wbus}
N 280 0 300 0 {lab=rbus}
C {lab_pin.sym} 300 0 0 1 {name=l6
lab=rbus}
N 120 20 100 20 {lab=wen}
C {lab_pin.sym} 100 20 0 0 {name=l7
lab=wen}
N 120 40 100 40 {lab=wen_b}
C {lab_pin.sym} 100 40 0 0 {name=l8
lab=wen_b}
N 120 60 100 60 {lab=ren}
C {lab_pin.sym} 100 60 0 0 {name=l9
lab=ren}
N 120 80 100 80 {lab=ren_b}
C {lab_pin.sym} 100 80 0 0 {name=l10
lab=ren_b}
N 280 20 300 20 {lab=vnw}
C {lab_pin.sym} 300 20 0 1 {name=l11
lab=vnw}
N 280 40 300 40 {lab=0}
C {lab_pin.sym} 300 40 0 1 {name=l12
lab=0}
N 280 60 300 60 {lab=vpw}
C {lab_pin.sym} 300 60 0 1 {name=l13
lab=vpw}
C {code_shown.sym} -400 400 0 0 {name=stimulus
only_toplevel=true
value="* storage cell read onto a precharged, loaded read bus
vdd vdd 0 \{vdd\}

* wen is on at t = 0, so the operating point writes the level, and closes at 5.625 ns. The write
* window runs from 15.625 ns to 28.125 ns, and ren rises at 40.625 ns.
vwen wen 0 pwl(0 \{vdd\} 5n \{vdd\} 6.25n 0 15n 0 16.25n \{vdd\} 27.5n \{vdd\} 28.75n 0)
vwenb wen_b 0 pwl(0 0 5n 0 6.25n \{vdd\} 15n \{vdd\} 16.25n 0 27.5n 0 28.75n \{vdd\})
vren ren 0 pwl(0 0 40n 0 41.25n \{vdd\})
vrenb ren_b 0 pwl(0 \{vdd\} 40n \{vdd\} 41.25n 0)

* written level through 2 kOhm, set by the control section
vlevel level 0 0.3
rlevel level wbus 2k

* The read bus is precharged to VDD/2 through 100 ohm, which lets go at 38 ns, and is loaded by
* 100 fF, the read amplifier's input.
vhalf half 0 \{vdd/2\}
vprecharge precharge 0 pwl(0 1 37.9n 1 38n 0)
bprecharge rbus half i = 0.01 * v(precharge) * (v(rbus) - v(half))
cload rbus 0 100f"}
C {code_shown.sym} 1000 400 0 0 {name=measurement
only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-6 vntol=1e-9
save v(rbus) v(xdut.st)

* levels every 100 mV from 0.3 V, and VDD - 0.3 V
let top = @vdd[dc] - 0.3
let n_grid = floor((top - 0.3) / 0.1 + 1e-6) + 1
let on_grid = abs(top - 0.3 - 0.1 * (n_grid - 1)) lt 1e-6
let worst = 0
let worst_level = 0
let k = 0
while k < n_grid + 1
  let written = 0.3 + 0.1 * k
  if k = n_grid
    let written = top
  end
  let skip = (k eq n_grid) * on_grid
  let k = k + 1
  if skip
    continue
  end

  alter vlevel dc = $&written
  tran 0.1n 53.2n 0 0.1n

  * rbus against st 12.5 ns after ren rises, in mV
  let gap = 1e3 * (v(rbus) - v(xdut.st))
  meas tran gap_mv find gap at=53.125n > meas.log
  let read_error = abs(gap_mv)
  if read_error > worst
    let const.worst = read_error
    let const.worst_level = written
  end
  echo read $&written V: $&gap_mv mV
  destroy all
end

let error_mv = worst
let worst_level_v = worst_level
print error_mv
print worst_level_v
* CACE result file: volts, seconds, hertz and farads, the figures on the first row
let cace_error = error_mv * 0.001
echo \\"$&cace_error\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
C {code_shown.sym} -400 -700 0 0 {name=setup
only_toplevel=true
value="* models, supply and temperature of the corner point, and the pipeline_cell netlist
.lib CACE\{root\}/cace/sky130/corners.spice CACE\{corner\}
.option seed=1
.include CACE\{DUT_path\}"}
