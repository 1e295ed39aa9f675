v {xschem version=3.4.7 file_version=1.2
* CACE template of the noise testbench of the storage cell, sky130, for the noise parameter. written by python -m elmpac.cace sky130; run make cace rather than editing.
* Its code is benches/noise.sp.
}
G {}
K {}
V {}
S {}
E {}
T {storage cell sampled noise and kT/C of the held node} -400 -260 0 0 0.6 0.6 {}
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
C {pipeline_cell.sym} 200 0 0 0 {name=xlo}
N 120 0 100 0 {lab=wlo}
C {lab_pin.sym} 100 0 0 0 {name=l5
lab=wlo}
N 280 0 300 0 {lab=lo}
C {lab_pin.sym} 300 0 0 1 {name=l6
lab=lo}
N 120 20 100 20 {lab=wen}
C {lab_pin.sym} 100 20 0 0 {name=l7
lab=wen}
N 120 40 100 40 {lab=wen_b}
C {lab_pin.sym} 100 40 0 0 {name=l8
lab=wen_b}
N 120 60 100 60 {lab=off}
C {lab_pin.sym} 100 60 0 0 {name=l9
lab=off}
N 120 80 100 80 {lab=off_b}
C {lab_pin.sym} 100 80 0 0 {name=l10
lab=off_b}
N 280 20 300 20 {lab=vnw}
C {lab_pin.sym} 300 20 0 1 {name=l11
lab=vnw}
N 280 40 300 40 {lab=0}
C {lab_pin.sym} 300 40 0 1 {name=l12
lab=0}
N 280 60 300 60 {lab=vpw}
C {lab_pin.sym} 300 60 0 1 {name=l13
lab=vpw}
C {pipeline_cell.sym} 600 0 0 0 {name=xmid}
N 520 0 500 0 {lab=wmid}
C {lab_pin.sym} 500 0 0 0 {name=l14
lab=wmid}
N 680 0 700 0 {lab=mid}
C {lab_pin.sym} 700 0 0 1 {name=l15
lab=mid}
N 520 20 500 20 {lab=wen}
C {lab_pin.sym} 500 20 0 0 {name=l16
lab=wen}
N 520 40 500 40 {lab=wen_b}
C {lab_pin.sym} 500 40 0 0 {name=l17
lab=wen_b}
N 520 60 500 60 {lab=off}
C {lab_pin.sym} 500 60 0 0 {name=l18
lab=off}
N 520 80 500 80 {lab=off_b}
C {lab_pin.sym} 500 80 0 0 {name=l19
lab=off_b}
N 680 20 700 20 {lab=vnw}
C {lab_pin.sym} 700 20 0 1 {name=l20
lab=vnw}
N 680 40 700 40 {lab=0}
C {lab_pin.sym} 700 40 0 1 {name=l21
lab=0}
N 680 60 700 60 {lab=vpw}
C {lab_pin.sym} 700 60 0 1 {name=l22
lab=vpw}
C {pipeline_cell.sym} 1000 0 0 0 {name=xhi}
N 920 0 900 0 {lab=whi}
C {lab_pin.sym} 900 0 0 0 {name=l23
lab=whi}
N 1080 0 1100 0 {lab=hi}
C {lab_pin.sym} 1100 0 0 1 {name=l24
lab=hi}
N 920 20 900 20 {lab=wen}
C {lab_pin.sym} 900 20 0 0 {name=l25
lab=wen}
N 920 40 900 40 {lab=wen_b}
C {lab_pin.sym} 900 40 0 0 {name=l26
lab=wen_b}
N 920 60 900 60 {lab=off}
C {lab_pin.sym} 900 60 0 0 {name=l27
lab=off}
N 920 80 900 80 {lab=off_b}
C {lab_pin.sym} 900 80 0 0 {name=l28
lab=off_b}
N 1080 20 1100 20 {lab=vnw}
C {lab_pin.sym} 1100 20 0 1 {name=l29
lab=vnw}
N 1080 40 1100 40 {lab=0}
C {lab_pin.sym} 1100 40 0 1 {name=l30
lab=0}
N 1080 60 1100 60 {lab=vpw}
C {lab_pin.sym} 1100 60 0 1 {name=l31
lab=vpw}
C {pipeline_cell.sym} 1400 0 0 0 {name=xplo}
N 1320 0 1300 0 {lab=pwlo}
C {lab_pin.sym} 1300 0 0 0 {name=l32
lab=pwlo}
N 1480 0 1500 0 {lab=plo}
C {lab_pin.sym} 1500 0 0 1 {name=l33
lab=plo}
N 1320 20 1300 20 {lab=off}
C {lab_pin.sym} 1300 20 0 0 {name=l34
lab=off}
N 1320 40 1300 40 {lab=off_b}
C {lab_pin.sym} 1300 40 0 0 {name=l35
lab=off_b}
N 1320 60 1300 60 {lab=off}
C {lab_pin.sym} 1300 60 0 0 {name=l36
lab=off}
N 1320 80 1300 80 {lab=off_b}
C {lab_pin.sym} 1300 80 0 0 {name=l37
lab=off_b}
N 1480 20 1500 20 {lab=vnw}
C {lab_pin.sym} 1500 20 0 1 {name=l38
lab=vnw}
N 1480 40 1500 40 {lab=0}
C {lab_pin.sym} 1500 40 0 1 {name=l39
lab=0}
N 1480 60 1500 60 {lab=vpw}
C {lab_pin.sym} 1500 60 0 1 {name=l40
lab=vpw}
C {pipeline_cell.sym} 200 300 0 0 {name=xpmid}
N 120 300 100 300 {lab=pwmid}
C {lab_pin.sym} 100 300 0 0 {name=l41
lab=pwmid}
N 280 300 300 300 {lab=pmid}
C {lab_pin.sym} 300 300 0 1 {name=l42
lab=pmid}
N 120 320 100 320 {lab=off}
C {lab_pin.sym} 100 320 0 0 {name=l43
lab=off}
N 120 340 100 340 {lab=off_b}
C {lab_pin.sym} 100 340 0 0 {name=l44
lab=off_b}
N 120 360 100 360 {lab=off}
C {lab_pin.sym} 100 360 0 0 {name=l45
lab=off}
N 120 380 100 380 {lab=off_b}
C {lab_pin.sym} 100 380 0 0 {name=l46
lab=off_b}
N 280 320 300 320 {lab=vnw}
C {lab_pin.sym} 300 320 0 1 {name=l47
lab=vnw}
N 280 340 300 340 {lab=0}
C {lab_pin.sym} 300 340 0 1 {name=l48
lab=0}
N 280 360 300 360 {lab=vpw}
C {lab_pin.sym} 300 360 0 1 {name=l49
lab=vpw}
C {pipeline_cell.sym} 600 300 0 0 {name=xphi}
N 520 300 500 300 {lab=pwhi}
C {lab_pin.sym} 500 300 0 0 {name=l50
lab=pwhi}
N 680 300 700 300 {lab=phi}
C {lab_pin.sym} 700 300 0 1 {name=l51
lab=phi}
N 520 320 500 320 {lab=off}
C {lab_pin.sym} 500 320 0 0 {name=l52
lab=off}
N 520 340 500 340 {lab=off_b}
C {lab_pin.sym} 500 340 0 0 {name=l53
lab=off_b}
N 520 360 500 360 {lab=off}
C {lab_pin.sym} 500 360 0 0 {name=l54
lab=off}
N 520 380 500 380 {lab=off_b}
C {lab_pin.sym} 500 380 0 0 {name=l55
lab=off_b}
N 680 320 700 320 {lab=vnw}
C {lab_pin.sym} 700 320 0 1 {name=l56
lab=vnw}
N 680 340 700 340 {lab=0}
C {lab_pin.sym} 700 340 0 1 {name=l57
lab=0}
N 680 360 700 360 {lab=vpw}
C {lab_pin.sym} 700 360 0 1 {name=l58
lab=vpw}
C {code_shown.sym} -400 700 0 0 {name=stimulus
only_toplevel=true
value="* storage cell sampled noise and kT/C of the held node
vdd vdd 0 \{vdd\}
vwen wen 0 \{vdd\}
vwenb wen_b 0 0
voff off 0 0
voffb off_b 0 \{vdd\}

* write switch on, 2 kOhm source at each level
vlo lo 0 dc 0.3 ac 1
vmid mid 0 dc \{vdd/2\} ac 1
vhi hi 0 dc \{vdd-0.3\} ac 1
rlo lo wlo 2k
rmid mid wmid 2k
rhi hi whi 2k

* both switches off, st held at the level for the operating point
* The top-level elements on xplo.st and the like join the cell's own st net. A misspelt node would be a
* new net, without a warning, and its capacitance would read near zero. The inductor ties st to its level
* at dc and is an open circuit at the probe frequency.
vplo plo 0 dc 0.3
vpmid pmid 0 dc \{vdd/2\}
vphi phi 0 dc \{vdd-0.3\}
rplo plo pwlo 2k
rpmid pmid pwmid 2k
rphi phi pwhi 2k
lplo plo xplo.st 1e6
lpmid pmid xpmid.st 1e6
lphi phi xphi.st 1e6
iplo 0 xplo.st dc 0 ac 1
ipmid 0 xpmid.st dc 0 ac 1
iphi 0 xphi.st dc 0 ac 1"}
C {code_shown.sym} 1000 700 0 0 {name=measurement
only_toplevel=true
value=".control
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
* CACE result file: volts, seconds, hertz and farads, the figures on the first row
* the spectrum at mid-supply, from the second noise run
let cace_frequency = noise3.frequency
let cace_density = noise3.onoise_spectrum
let cace_noise = noise_uv * 1e-06
let cace_ktc = ktc_uv * 1e-06
let cace_first = 1
let cace_k = 0
while cace_k < length(cace_frequency)
  let cace_row_frequency = cace_frequency[cace_k]
  let cace_row_density = cace_density[cace_k]
  if cace_row_frequency >= 0 & cace_row_frequency <= 1e+12
    if cace_first
      echo \\"$&cace_row_frequency $&cace_row_density $&cace_noise $&cace_ktc\\" > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      let cace_first = 0
    else
      echo \\"$&cace_row_frequency $&cace_row_density\\" >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
  end
  let cace_k = cace_k + 2
end
.endc"}
C {code_shown.sym} -400 -700 0 0 {name=setup
only_toplevel=true
value="* models, supply and temperature of the corner point, and the pipeline_cell netlist
.lib CACE\{root\}/cace/sky130/corners.spice CACE\{corner\}
.option seed=1
.include CACE\{DUT_path\}"}
