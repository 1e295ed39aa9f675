v {xschem version=3.4.7 file_version=1.2
* pipeline_cell, sg13g2: written by elmpac.schematic from sizes_sg13g2.toml.
* Generated: run make schematics KIT=sg13g2 (python -m elmpac.schematic sg13g2) rather than editing.
}
G {}
K {}
V {}
S {}
E {}
T {write switch} -40 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MWN
w=4u
l=0.13u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X}
N 20 -130 20 -150 {lab=wbus}
C {lab_pin.sym} 20 -150 0 1 {name=l1
lab=wbus}
N 20 -70 20 0 {lab=st}
N -20 -100 -40 -100 {lab=wen}
C {lab_pin.sym} -40 -100 0 0 {name=l2
lab=wen}
N 20 -100 110 -100 {lab=vss}
C {lab_pin.sym} 110 -100 0 1 {name=l3
lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MWP
w=4u
l=0.13u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=X}
N 20 130 20 150 {lab=wbus}
C {lab_pin.sym} 20 150 0 1 {name=l4
lab=wbus}
N 20 70 20 0 {lab=st}
N -20 100 -40 100 {lab=wen_b}
C {lab_pin.sym} -40 100 0 0 {name=l5
lab=wen_b}
N 20 100 110 100 {lab=vdd}
C {lab_pin.sym} 110 100 0 1 {name=l6
lab=vdd}
T {hold capacitor} 260 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 30 0 0 {name=C1
w=13.85u
l=13.85u
m=1
model=cap_cmim
spiceprefix=X}
N 300 60 300 80 {lab=vss}
C {lab_pin.sym} 300 80 0 1 {name=l7
lab=vss}
T {read switch} 560 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MRN
w=2u
l=0.13u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
N 620 -130 620 -150 {lab=rbus}
C {lab_pin.sym} 620 -150 0 1 {name=l8
lab=rbus}
N 620 -70 620 0 {lab=st}
N 580 -100 560 -100 {lab=ren}
C {lab_pin.sym} 560 -100 0 0 {name=l9
lab=ren}
N 620 -100 710 -100 {lab=vss}
C {lab_pin.sym} 710 -100 0 1 {name=l10
lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MRP
w=2u
l=0.13u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X}
N 620 130 620 150 {lab=rbus}
C {lab_pin.sym} 620 150 0 1 {name=l11
lab=rbus}
N 620 70 620 0 {lab=st}
N 580 100 560 100 {lab=ren_b}
C {lab_pin.sym} 560 100 0 0 {name=l12
lab=ren_b}
N 620 100 710 100 {lab=vdd}
C {lab_pin.sym} 710 100 0 1 {name=l13
lab=vdd}
N 20 0 300 0 {lab=st}
N 300 0 620 0 {lab=st}
N -20 0 20 0 {lab=st}
C {lab_pin.sym} -20 0 0 0 {name=l14
lab=st}
C {ipin.sym} -260 -140 0 0 {name=p1
lab=wbus
sim_pinnumber=1}
C {opin.sym} -260 -120 0 0 {name=p2
lab=rbus
sim_pinnumber=2}
C {ipin.sym} -260 -100 0 0 {name=p3
lab=wen
sim_pinnumber=3}
C {ipin.sym} -260 -80 0 0 {name=p4
lab=wen_b
sim_pinnumber=4}
C {ipin.sym} -260 -60 0 0 {name=p5
lab=ren
sim_pinnumber=5}
C {ipin.sym} -260 -40 0 0 {name=p6
lab=ren_b
sim_pinnumber=6}
C {iopin.sym} -260 -20 0 0 {name=p7
lab=vdd
sim_pinnumber=7}
C {iopin.sym} -260 0 0 0 {name=p8
lab=vss
sim_pinnumber=8}
T {pipeline_cell (sg13g2)} -260 -240 0 0 0.5 0.5 {}
