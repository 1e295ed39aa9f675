v {xschem version=3.4.7 file_version=1.2
* prim_tgate, sky130: written by elmpac.schematic from sizes_sky130.toml.
* Generated: run make schematics KIT=sky130 (python -m elmpac.schematic sky130) rather than editing.
}
G {}
K {}
V {}
S {}
E {}
T {write switch} -40 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN
W=7
L=0.15
nf=1
mult=3
model=nfet_01v8
spiceprefix=X}
N 20 -130 20 -150 {lab=a}
C {lab_pin.sym} 20 -150 0 1 {name=l1
lab=a}
N 20 -70 20 0 {lab=b}
N -20 -100 -40 -100 {lab=gn}
C {lab_pin.sym} -40 -100 0 0 {name=l2
lab=gn}
N 20 -100 110 -100 {lab=vss}
C {lab_pin.sym} 110 -100 0 1 {name=l3
lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP
W=7
L=0.16
nf=1
mult=6
model=pfet_01v8
spiceprefix=X}
N 20 130 20 150 {lab=a}
C {lab_pin.sym} 20 150 0 1 {name=l4
lab=a}
N 20 70 20 0 {lab=b}
N -20 100 -40 100 {lab=gp}
C {lab_pin.sym} -40 100 0 0 {name=l5
lab=gp}
N 20 100 110 100 {lab=vdd}
C {lab_pin.sym} 110 100 0 1 {name=l6
lab=vdd}
N -20 0 20 0 {lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l7
lab=b}
C {ipin.sym} -260 -140 0 0 {name=p1
lab=a
sim_pinnumber=1}
C {ipin.sym} -260 -120 0 0 {name=p2
lab=b
sim_pinnumber=2}
C {ipin.sym} -260 -100 0 0 {name=p3
lab=gn
sim_pinnumber=3}
C {ipin.sym} -260 -80 0 0 {name=p4
lab=gp
sim_pinnumber=4}
C {iopin.sym} -260 -60 0 0 {name=p5
lab=vdd
sim_pinnumber=5}
C {iopin.sym} -260 -40 0 0 {name=p6
lab=vss
sim_pinnumber=6}
