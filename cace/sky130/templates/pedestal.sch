v {xschem version=3.4.7 file_version=1.2
* CACE template of the pedestal testbench of the storage cell, sky130, for the pedestal parameter. written by python -m elmpac.cace sky130; run make cace rather than editing.
* Its code is benches/pedestal.sp.
}
G {}
K {}
V {}
S {}
E {}
T {storage cell pedestal at mid-supply} -400 -260 0 0 0.6 0.6 {}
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
value="* storage cell pedestal at mid-supply
vdd vdd 0 \{vdd\}
vren ren 0 0
vrenb ren_b 0 \{vdd\}
vrbus rbus 0 \{vdd/2\}

* wen is on at t = 0, so the operating point writes the level, and closes at 5.625 ns. The write
* window runs from 15.625 ns to 28.125 ns.
vwen wen 0 pwl(0 \{vdd\} 5n \{vdd\} 6.25n 0 15n 0 16.25n \{vdd\} 27.5n \{vdd\} 28.75n 0)
vwenb wen_b 0 pwl(0 0 5n 0 6.25n \{vdd\} 15n \{vdd\} 16.25n 0 27.5n 0 28.75n \{vdd\})

vmid mid 0 \{vdd/2\}
rmid mid wbus 2k"}
C {code_shown.sym} 1000 400 0 0 {name=measurement
only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-6 vntol=1e-9
tran 0.1n 34n 0 0.1n

* held value 5 ns after the window, in mV from the source
let held = 1e3 * (v(xdut.st) - v(mid))
meas tran pedestal_mv find held at=33.125n > meas.log
print pedestal_mv
* CACE result file: volts, seconds, hertz and farads, the figures on the first row
let cace_pedestal = pedestal_mv * 0.001
echo \\"$&cace_pedestal\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
C {code_shown.sym} -400 -700 0 0 {name=setup
only_toplevel=true
value="* models, supply and temperature of the corner point, and the pipeline_cell netlist
.lib CACE\{root\}/cace/sky130/corners.spice CACE\{corner\}
.option seed=CACE\{seed\}
.include CACE\{DUT_path\}"}
