v {xschem version=3.4.7 file_version=1.2
* pipeline_cell, sky130: written by elmpac.schematic from sizes_sky130.toml.
* Generated: run make schematics KIT=sky130 (python -m elmpac.schematic sky130) rather than editing.
}
G {}
K {}
V {}
S {}
E {}
T {write switch} -40 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MWN
W=7
L=0.15
nf=1
mult=3
model=nfet_01v8
spiceprefix=X}
N 20 -130 20 -150 {lab=wbus}
C {lab_pin.sym} 20 -150 0 1 {name=l1
lab=wbus}
N 20 -70 20 0 {lab=st}
N -20 -100 -40 -100 {lab=wen}
C {lab_pin.sym} -40 -100 0 0 {name=l2
lab=wen}
N 20 -100 110 -100 {lab=vpw}
C {lab_pin.sym} 110 -100 0 1 {name=l3
lab=vpw}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MWP
W=7
L=0.16
nf=1
mult=6
model=pfet_01v8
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
T {storage-side dummies} 260 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MDN
W=6.3
L=0.15
nf=1
mult=3
model=nfet_01v8
spiceprefix=X}
N 320 -130 320 -150 {lab=st}
C {lab_pin.sym} 320 -150 0 1 {name=l7
lab=st}
N 320 -70 320 0 {lab=st}
N 280 -100 260 -100 {lab=wen_b}
C {lab_pin.sym} 260 -100 0 0 {name=l8
lab=wen_b}
N 320 -100 410 -100 {lab=vpw}
C {lab_pin.sym} 410 -100 0 1 {name=l9
lab=vpw}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MDP
W=3.94
L=0.16
nf=1
mult=6
model=pfet_01v8
spiceprefix=X}
N 320 130 320 150 {lab=st}
C {lab_pin.sym} 320 150 0 1 {name=l10
lab=st}
N 320 70 320 0 {lab=st}
N 280 100 260 100 {lab=wen}
C {lab_pin.sym} 260 100 0 0 {name=l11
lab=wen}
N 320 100 410 100 {lab=vdd}
C {lab_pin.sym} 410 100 0 1 {name=l12
lab=vdd}
T {hold capacitor} 560 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 30 0 0 {name=C1
W=15.855
L=7.35
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 600 60 600 80 {lab=vss}
C {lab_pin.sym} 600 80 0 1 {name=l13
lab=vss}
T {read switch} 860 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MRN
W=3
L=0.15
nf=1
mult=2
model=nfet_01v8
spiceprefix=X}
N 920 -130 920 -150 {lab=rbus}
C {lab_pin.sym} 920 -150 0 1 {name=l14
lab=rbus}
N 920 -70 920 0 {lab=st}
N 880 -100 860 -100 {lab=ren}
C {lab_pin.sym} 860 -100 0 0 {name=l15
lab=ren}
N 920 -100 1010 -100 {lab=vss}
C {lab_pin.sym} 1010 -100 0 1 {name=l16
lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MRP
W=3
L=0.16
nf=1
mult=2
model=pfet_01v8
spiceprefix=X}
N 920 130 920 150 {lab=rbus}
C {lab_pin.sym} 920 150 0 1 {name=l17
lab=rbus}
N 920 70 920 0 {lab=st}
N 880 100 860 100 {lab=ren_b}
C {lab_pin.sym} 860 100 0 0 {name=l18
lab=ren_b}
N 920 100 1010 100 {lab=vdd}
C {lab_pin.sym} 1010 100 0 1 {name=l19
lab=vdd}
N 20 0 320 0 {lab=st}
N 320 0 600 0 {lab=st}
N 600 0 920 0 {lab=st}
N -20 0 20 0 {lab=st}
C {lab_pin.sym} -20 0 0 0 {name=l20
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
C {iopin.sym} -260 20 0 0 {name=p9
lab=vpw
sim_pinnumber=9}
T {pipeline_cell (sky130)} -260 -240 0 0 0.5 0.5 {}
