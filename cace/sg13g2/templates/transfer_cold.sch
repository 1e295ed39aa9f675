v {xschem version=3.4.7 file_version=1.2
* CACE template of the transfer testbench of the storage cell, sg13g2, for the transfer_cold parameter. written by python -m elmpac.cace sg13g2; run make cace rather than editing.
* Its code is benches/transfer.sp.
}
G {}
K {}
V {}
S {}
E {}
T {storage cell transfer over the signal range} -400 -260 0 0 0.6 0.6 {}
T {the wells' bias rails, from the sizes table} -400 -160 0 0 0.4 0.4 {}
C {vsource.sym} -300 -60 0 0 {name=vvnw
value="\{vdd\}"
savecurrent=false}
C {lab_pin.sym} -300 -90 0 0 {name=l1
lab=vnw}
C {lab_pin.sym} -300 -30 0 0 {name=l2
lab=0}
C {pipeline_cell.sym} 200 0 0 0 {name=x0}
N 120 0 100 0 {lab=w0}
C {lab_pin.sym} 100 0 0 0 {name=l3
lab=w0}
N 280 0 300 0 {lab=rbus}
C {lab_pin.sym} 300 0 0 1 {name=l4
lab=rbus}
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
C {pipeline_cell.sym} 600 0 0 0 {name=x1}
N 520 0 500 0 {lab=w1}
C {lab_pin.sym} 500 0 0 0 {name=l11
lab=w1}
N 680 0 700 0 {lab=rbus}
C {lab_pin.sym} 700 0 0 1 {name=l12
lab=rbus}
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
C {pipeline_cell.sym} 1000 0 0 0 {name=x2}
N 920 0 900 0 {lab=w2}
C {lab_pin.sym} 900 0 0 0 {name=l19
lab=w2}
N 1080 0 1100 0 {lab=rbus}
C {lab_pin.sym} 1100 0 0 1 {name=l20
lab=rbus}
N 920 20 900 20 {lab=wen}
C {lab_pin.sym} 900 20 0 0 {name=l21
lab=wen}
N 920 40 900 40 {lab=wen_b}
C {lab_pin.sym} 900 40 0 0 {name=l22
lab=wen_b}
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
C {pipeline_cell.sym} 1400 0 0 0 {name=x3}
N 1320 0 1300 0 {lab=w3}
C {lab_pin.sym} 1300 0 0 0 {name=l27
lab=w3}
N 1480 0 1500 0 {lab=rbus}
C {lab_pin.sym} 1500 0 0 1 {name=l28
lab=rbus}
N 1320 20 1300 20 {lab=wen}
C {lab_pin.sym} 1300 20 0 0 {name=l29
lab=wen}
N 1320 40 1300 40 {lab=wen_b}
C {lab_pin.sym} 1300 40 0 0 {name=l30
lab=wen_b}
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
C {pipeline_cell.sym} 200 300 0 0 {name=x4}
N 120 300 100 300 {lab=w4}
C {lab_pin.sym} 100 300 0 0 {name=l35
lab=w4}
N 280 300 300 300 {lab=rbus}
C {lab_pin.sym} 300 300 0 1 {name=l36
lab=rbus}
N 120 320 100 320 {lab=wen}
C {lab_pin.sym} 100 320 0 0 {name=l37
lab=wen}
N 120 340 100 340 {lab=wen_b}
C {lab_pin.sym} 100 340 0 0 {name=l38
lab=wen_b}
N 120 360 100 360 {lab=ren}
C {lab_pin.sym} 100 360 0 0 {name=l39
lab=ren}
N 120 380 100 380 {lab=ren_b}
C {lab_pin.sym} 100 380 0 0 {name=l40
lab=ren_b}
N 280 320 300 320 {lab=vnw}
C {lab_pin.sym} 300 320 0 1 {name=l41
lab=vnw}
N 280 340 300 340 {lab=0}
C {lab_pin.sym} 300 340 0 1 {name=l42
lab=0}
C {pipeline_cell.sym} 600 300 0 0 {name=x5}
N 520 300 500 300 {lab=w5}
C {lab_pin.sym} 500 300 0 0 {name=l43
lab=w5}
N 680 300 700 300 {lab=rbus}
C {lab_pin.sym} 700 300 0 1 {name=l44
lab=rbus}
N 520 320 500 320 {lab=wen}
C {lab_pin.sym} 500 320 0 0 {name=l45
lab=wen}
N 520 340 500 340 {lab=wen_b}
C {lab_pin.sym} 500 340 0 0 {name=l46
lab=wen_b}
N 520 360 500 360 {lab=ren}
C {lab_pin.sym} 500 360 0 0 {name=l47
lab=ren}
N 520 380 500 380 {lab=ren_b}
C {lab_pin.sym} 500 380 0 0 {name=l48
lab=ren_b}
N 680 320 700 320 {lab=vnw}
C {lab_pin.sym} 700 320 0 1 {name=l49
lab=vnw}
N 680 340 700 340 {lab=0}
C {lab_pin.sym} 700 340 0 1 {name=l50
lab=0}
C {pipeline_cell.sym} 1000 300 0 0 {name=x6}
N 920 300 900 300 {lab=w6}
C {lab_pin.sym} 900 300 0 0 {name=l51
lab=w6}
N 1080 300 1100 300 {lab=rbus}
C {lab_pin.sym} 1100 300 0 1 {name=l52
lab=rbus}
N 920 320 900 320 {lab=wen}
C {lab_pin.sym} 900 320 0 0 {name=l53
lab=wen}
N 920 340 900 340 {lab=wen_b}
C {lab_pin.sym} 900 340 0 0 {name=l54
lab=wen_b}
N 920 360 900 360 {lab=ren}
C {lab_pin.sym} 900 360 0 0 {name=l55
lab=ren}
N 920 380 900 380 {lab=ren_b}
C {lab_pin.sym} 900 380 0 0 {name=l56
lab=ren_b}
N 1080 320 1100 320 {lab=vnw}
C {lab_pin.sym} 1100 320 0 1 {name=l57
lab=vnw}
N 1080 340 1100 340 {lab=0}
C {lab_pin.sym} 1100 340 0 1 {name=l58
lab=0}
C {pipeline_cell.sym} 1400 300 0 0 {name=x7}
N 1320 300 1300 300 {lab=w7}
C {lab_pin.sym} 1300 300 0 0 {name=l59
lab=w7}
N 1480 300 1500 300 {lab=rbus}
C {lab_pin.sym} 1500 300 0 1 {name=l60
lab=rbus}
N 1320 320 1300 320 {lab=wen}
C {lab_pin.sym} 1300 320 0 0 {name=l61
lab=wen}
N 1320 340 1300 340 {lab=wen_b}
C {lab_pin.sym} 1300 340 0 0 {name=l62
lab=wen_b}
N 1320 360 1300 360 {lab=ren}
C {lab_pin.sym} 1300 360 0 0 {name=l63
lab=ren}
N 1320 380 1300 380 {lab=ren_b}
C {lab_pin.sym} 1300 380 0 0 {name=l64
lab=ren_b}
N 1480 320 1500 320 {lab=vnw}
C {lab_pin.sym} 1500 320 0 1 {name=l65
lab=vnw}
N 1480 340 1500 340 {lab=0}
C {lab_pin.sym} 1500 340 0 1 {name=l66
lab=0}
C {pipeline_cell.sym} 200 600 0 0 {name=x8}
N 120 600 100 600 {lab=w8}
C {lab_pin.sym} 100 600 0 0 {name=l67
lab=w8}
N 280 600 300 600 {lab=rbus}
C {lab_pin.sym} 300 600 0 1 {name=l68
lab=rbus}
N 120 620 100 620 {lab=wen}
C {lab_pin.sym} 100 620 0 0 {name=l69
lab=wen}
N 120 640 100 640 {lab=wen_b}
C {lab_pin.sym} 100 640 0 0 {name=l70
lab=wen_b}
N 120 660 100 660 {lab=ren}
C {lab_pin.sym} 100 660 0 0 {name=l71
lab=ren}
N 120 680 100 680 {lab=ren_b}
C {lab_pin.sym} 100 680 0 0 {name=l72
lab=ren_b}
N 280 620 300 620 {lab=vnw}
C {lab_pin.sym} 300 620 0 1 {name=l73
lab=vnw}
N 280 640 300 640 {lab=0}
C {lab_pin.sym} 300 640 0 1 {name=l74
lab=0}
C {pipeline_cell.sym} 600 600 0 0 {name=x9}
N 520 600 500 600 {lab=w9}
C {lab_pin.sym} 500 600 0 0 {name=l75
lab=w9}
N 680 600 700 600 {lab=rbus}
C {lab_pin.sym} 700 600 0 1 {name=l76
lab=rbus}
N 520 620 500 620 {lab=wen}
C {lab_pin.sym} 500 620 0 0 {name=l77
lab=wen}
N 520 640 500 640 {lab=wen_b}
C {lab_pin.sym} 500 640 0 0 {name=l78
lab=wen_b}
N 520 660 500 660 {lab=ren}
C {lab_pin.sym} 500 660 0 0 {name=l79
lab=ren}
N 520 680 500 680 {lab=ren_b}
C {lab_pin.sym} 500 680 0 0 {name=l80
lab=ren_b}
N 680 620 700 620 {lab=vnw}
C {lab_pin.sym} 700 620 0 1 {name=l81
lab=vnw}
N 680 640 700 640 {lab=0}
C {lab_pin.sym} 700 640 0 1 {name=l82
lab=0}
C {pipeline_cell.sym} 1000 600 0 0 {name=x10}
N 920 600 900 600 {lab=w10}
C {lab_pin.sym} 900 600 0 0 {name=l83
lab=w10}
N 1080 600 1100 600 {lab=rbus}
C {lab_pin.sym} 1100 600 0 1 {name=l84
lab=rbus}
N 920 620 900 620 {lab=wen}
C {lab_pin.sym} 900 620 0 0 {name=l85
lab=wen}
N 920 640 900 640 {lab=wen_b}
C {lab_pin.sym} 900 640 0 0 {name=l86
lab=wen_b}
N 920 660 900 660 {lab=ren}
C {lab_pin.sym} 900 660 0 0 {name=l87
lab=ren}
N 920 680 900 680 {lab=ren_b}
C {lab_pin.sym} 900 680 0 0 {name=l88
lab=ren_b}
N 1080 620 1100 620 {lab=vnw}
C {lab_pin.sym} 1100 620 0 1 {name=l89
lab=vnw}
N 1080 640 1100 640 {lab=0}
C {lab_pin.sym} 1100 640 0 1 {name=l90
lab=0}
C {pipeline_cell.sym} 1400 600 0 0 {name=x11}
N 1320 600 1300 600 {lab=w11}
C {lab_pin.sym} 1300 600 0 0 {name=l91
lab=w11}
N 1480 600 1500 600 {lab=rbus}
C {lab_pin.sym} 1500 600 0 1 {name=l92
lab=rbus}
N 1320 620 1300 620 {lab=wen}
C {lab_pin.sym} 1300 620 0 0 {name=l93
lab=wen}
N 1320 640 1300 640 {lab=wen_b}
C {lab_pin.sym} 1300 640 0 0 {name=l94
lab=wen_b}
N 1320 660 1300 660 {lab=ren}
C {lab_pin.sym} 1300 660 0 0 {name=l95
lab=ren}
N 1320 680 1300 680 {lab=ren_b}
C {lab_pin.sym} 1300 680 0 0 {name=l96
lab=ren_b}
N 1480 620 1500 620 {lab=vnw}
C {lab_pin.sym} 1500 620 0 1 {name=l97
lab=vnw}
N 1480 640 1500 640 {lab=0}
C {lab_pin.sym} 1500 640 0 1 {name=l98
lab=0}
C {pipeline_cell.sym} 200 900 0 0 {name=x12}
N 120 900 100 900 {lab=w12}
C {lab_pin.sym} 100 900 0 0 {name=l99
lab=w12}
N 280 900 300 900 {lab=rbus}
C {lab_pin.sym} 300 900 0 1 {name=l100
lab=rbus}
N 120 920 100 920 {lab=wen}
C {lab_pin.sym} 100 920 0 0 {name=l101
lab=wen}
N 120 940 100 940 {lab=wen_b}
C {lab_pin.sym} 100 940 0 0 {name=l102
lab=wen_b}
N 120 960 100 960 {lab=ren}
C {lab_pin.sym} 100 960 0 0 {name=l103
lab=ren}
N 120 980 100 980 {lab=ren_b}
C {lab_pin.sym} 100 980 0 0 {name=l104
lab=ren_b}
N 280 920 300 920 {lab=vnw}
C {lab_pin.sym} 300 920 0 1 {name=l105
lab=vnw}
N 280 940 300 940 {lab=0}
C {lab_pin.sym} 300 940 0 1 {name=l106
lab=0}
C {code_shown.sym} -400 1300 0 0 {name=stimulus
only_toplevel=true
value="* storage cell transfer over the signal range
vdd vdd 0 \{vdd\}
vren ren 0 0
vrenb ren_b 0 \{vdd\}
vrbus rbus 0 \{vdd/2\}

* wen is on at t = 0, so the operating point writes the level, and closes at 5.625 ns. The write
* window runs from 15.625 ns to 28.125 ns.
vwen wen 0 pwl(0 \{vdd\} 5n \{vdd\} 6.25n 0 15n 0 16.25n \{vdd\} 27.5n \{vdd\} 28.75n 0)
vwenb wen_b 0 pwl(0 0 5n 0 6.25n \{vdd\} 15n \{vdd\} 16.25n 0 27.5n 0 28.75n \{vdd\})

* 13 levels evenly spaced from 0.3 V to VDD - 0.3 V, each through 2 kOhm
v0 l0 0 0.3
v1 l1 0 \{0.3+1*(vdd-0.6)/12\}
v2 l2 0 \{0.3+2*(vdd-0.6)/12\}
v3 l3 0 \{0.3+3*(vdd-0.6)/12\}
v4 l4 0 \{0.3+4*(vdd-0.6)/12\}
v5 l5 0 \{0.3+5*(vdd-0.6)/12\}
v6 l6 0 \{0.3+6*(vdd-0.6)/12\}
v7 l7 0 \{0.3+7*(vdd-0.6)/12\}
v8 l8 0 \{0.3+8*(vdd-0.6)/12\}
v9 l9 0 \{0.3+9*(vdd-0.6)/12\}
v10 l10 0 \{0.3+10*(vdd-0.6)/12\}
v11 l11 0 \{0.3+11*(vdd-0.6)/12\}
v12 l12 0 \{vdd-0.3\}
r0 l0 w0 2k
r1 l1 w1 2k
r2 l2 w2 2k
r3 l3 w3 2k
r4 l4 w4 2k
r5 l5 w5 2k
r6 l6 w6 2k
r7 l7 w7 2k
r8 l8 w8 2k
r9 l9 w9 2k
r10 l10 w10 2k
r11 l11 w11 2k
r12 l12 w12 2k"}
C {code_shown.sym} 1000 1300 0 0 {name=measurement
only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-6 vntol=1e-9
tran 0.1n 34n 0 0.1n

* pedestals in mV, 5 ns after the window
let pedestal = vector(13)
let k = 0
while k < 13
  set cell = \\"$&k\\"
  let held = 1e3 * (v(x\{$cell\}.st) - v(l\{$cell\}))
  meas tran held_mv find held at=33.125n > meas.log
  let pedestal[$cell] = held_mv
  let k = k + 1
end

* least-squares line of the pedestals against the level
let level = 0.3 + (@vdd[dc] - 0.6) / 12 * vector(13)
let level_mean = mean(level)
let pedestal_mean = mean(pedestal)
let slope = mean((level - level_mean) * (pedestal - pedestal_mean)) / mean((level - level_mean) ^ 2)
let residual = pedestal - pedestal_mean - slope * (level - level_mean)
let deviation_mv = vecmax(abs(residual))
let pedestal_min_mv = vecmin(pedestal)
let pedestal_max_mv = vecmax(pedestal)
print level pedestal residual
print pedestal_min_mv pedestal_max_mv
print deviation_mv
* CACE result file: volts, seconds, hertz and farads, the figures on the first row
let cace_level = level
let cace_held = pedestal / 1000
let cace_deviation = deviation_mv * 0.001
let cace_first = 1
let cace_k = 0
while cace_k < length(cace_level)
  let cace_row_level = cace_level[cace_k]
  let cace_row_held = cace_held[cace_k]
  if cace_row_level >= 0 & cace_row_level <= 10
    if cace_first
      echo \\"$&cace_row_level $&cace_row_held $&cace_deviation\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      let cace_first = 0
    else
      echo \\"$&cace_row_level $&cace_row_held\\" >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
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
