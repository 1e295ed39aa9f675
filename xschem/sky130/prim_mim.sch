v {xschem version=3.4.7 file_version=1.2
* prim_mim, sky130: written by elmpac.schematic from sizes_sky130.toml.
* Generated: run make schematics KIT=sky130 (python -m elmpac.schematic sky130) rather than editing.
}
G {}
K {}
V {}
S {}
E {}
T {MIM unit} -40 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 30 0 0 {name=C1
W=15.855
L=7.35
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 0 60 0 80 {lab=vss}
C {lab_pin.sym} 0 80 0 1 {name=l1
lab=vss}
N -40 0 0 0 {lab=top}
C {lab_pin.sym} -40 0 0 0 {name=l2
lab=top}
C {ipin.sym} -260 -140 0 0 {name=p1
lab=top
sim_pinnumber=1}
C {iopin.sym} -260 -120 0 0 {name=p2
lab=vss
sim_pinnumber=2}
