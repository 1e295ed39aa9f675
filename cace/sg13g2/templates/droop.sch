v {xschem version=3.4.7 file_version=1.2
* CACE template of the droop testbench of the storage cell, sg13g2, for the droop parameter. written by python -m elmpac.cace sg13g2; run make cace rather than editing.
* Its code is benches/droop.sp.
}
G {}
K {}
V {}
S {}
E {}
T {storage cell droop over 3.2 us with the buses swinging} -400 -260 0 0 0.6 0.6 {}
T {the wells' bias rails, from the sizes table} -400 -160 0 0 0.4 0.4 {}
C {vsource.sym} -300 -60 0 0 {name=vvnw
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -300 -90 0 0 {name=l1
lab=vnw}
C {lab_pin.sym} -300 -30 0 0 {name=l2
lab=0}
C {pipeline_cell.sym} 200 0 0 0 {name=xlo}
N 120 0 100 0 {lab=wlo}
C {lab_pin.sym} 100 0 0 0 {name=l3
lab=wlo}
N 280 0 300 0 {lab=lo}
C {lab_pin.sym} 300 0 0 1 {name=l4
lab=lo}
N 120 20 100 20 {lab=wen}
C {lab_pin.sym} 100 20 0 0 {name=l5
lab=wen}
N 120 40 100 40 {lab=wen_b}
C {lab_pin.sym} 100 40 0 0 {name=l6
lab=wen_b}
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
C {pipeline_cell.sym} 600 0 0 0 {name=xhi}
N 520 0 500 0 {lab=whi}
C {lab_pin.sym} 500 0 0 0 {name=l11
lab=whi}
N 680 0 700 0 {lab=hi}
C {lab_pin.sym} 700 0 0 1 {name=l12
lab=hi}
N 520 20 500 20 {lab=wen}
C {lab_pin.sym} 500 20 0 0 {name=l13
lab=wen}
N 520 40 500 40 {lab=wen_b}
C {lab_pin.sym} 500 40 0 0 {name=l14
lab=wen_b}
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
C {code_shown.sym} -400 400 0 0 {name=stimulus
only_toplevel=true
value="* storage cell droop over 3.2 us with the buses swinging
vdd vdd 0 \{vdd\}
vren ren 0 0
vrenb ren_b 0 \{vdd\}

* wen is on at t = 0, so the operating point writes the level, and closes at 5.625 ns. The write
* window runs from 15.625 ns to 28.125 ns.
vwen wen 0 pwl(0 \{vdd\} 5n \{vdd\} 6.25n 0 15n 0 16.25n \{vdd\} 27.5n \{vdd\} 28.75n 0)
vwenb wen_b 0 pwl(0 0 5n 0 6.25n \{vdd\} 15n \{vdd\} 16.25n 0 27.5n 0 28.75n \{vdd\})

* both buses at the written level until 10 ns after the window, then at the opposite level
vlo lo 0 pwl(0 0.3 37.5n 0.3 38.75n \{vdd-0.3\})
vhi hi 0 pwl(0 \{vdd-0.3\} 37.5n \{vdd-0.3\} 38.75n 0.3)
rlo lo wlo 2k
rhi hi whi 2k

* written levels
vreflo reflo 0 0.3
vrefhi refhi 0 \{vdd-0.3\}"}
C {code_shown.sym} 1000 400 0 0 {name=measurement
only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-6 vntol=1e-9
save v(xlo.st) v(xhi.st) v(reflo) v(refhi)
* ngspice has one maximum step per run, so the hold also runs at the 0.1 ns that the edges need.
tran 0.1n 3228.125n 0 0.1n

* st from its written level in mV, held value 5 ns after the window, then the worst change to 3.2 us after it
let dlo = 1e3 * (v(xlo.st) - v(reflo))
let dhi = 1e3 * (v(xhi.st) - v(refhi))
meas tran held_lo find dlo at=33.125n > meas.log
meas tran held_hi find dhi at=33.125n > meas.log
let change_lo = abs(dlo - held_lo)
let change_hi = abs(dhi - held_hi)
meas tran droop_lo max change_lo from=33.125n to=3228.125n > meas.log
meas tran droop_hi max change_hi from=33.125n to=3228.125n > meas.log
let droop_mv = droop_lo
if droop_hi > droop_lo
  let droop_mv = droop_hi
end
print held_lo held_hi droop_lo droop_hi
print droop_mv
* CACE result file: volts, seconds, hertz and farads, the figures on the first row
let cace_time = time
let cace_change_lo = (dlo - held_lo) / 1000
let cace_change_hi = (dhi - held_hi) / 1000
let cace_droop = droop_mv * 0.001
let cace_first = 1
let cace_k = 0
while cace_k < length(cace_time)
  let cace_row_time = cace_time[cace_k]
  let cace_row_change_lo = cace_change_lo[cace_k]
  let cace_row_change_hi = cace_change_hi[cace_k]
  if cace_row_time >= 3.3125e-08 & cace_row_time <= 1
    if cace_first
      echo \\"$&cace_row_time $&cace_row_change_lo $&cace_row_change_hi $&cace_droop\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      let cace_first = 0
    else
      echo \\"$&cace_row_time $&cace_row_change_lo $&cace_row_change_hi\\" >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
  end
  let cace_k = cace_k + 100
end
.endc"}
C {code_shown.sym} -400 -700 0 0 {name=setup
only_toplevel=true
value="* models, supply and temperature of the corner point, and the pipeline_cell netlist
.lib CACE\{root\}/cace/sg13g2/corners.spice CACE\{corner\}
.option seed=1
.include CACE\{DUT_path\}"}
