v {xschem version=3.4.7 file_version=1.2
* prim_mim, sg13g2: written by elmpac.schematic from sizes_sg13g2.toml.
* Generated: run make schematics KIT=sg13g2 (python -m elmpac.schematic sg13g2) rather than editing.
}
G {}
K {}
V {}
S {}
E {}
T {MIM unit} -40 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 30 0 0 {name=C1
w=13.85u
l=13.85u
m=1
model=cap_cmim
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
