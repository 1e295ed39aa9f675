v {xschem version=3.4.7 file_version=1.2
* prim_ring_substrate, sg13g2: written by elmpac.schematic from sizes_sg13g2.toml.
* Generated: run make schematics KIT=sg13g2 (python -m elmpac.schematic sg13g2) rather than editing.
}
G {}
K {}
V {}
S {}
E {}
T {nmos inside a substrate guard ring (the ring is vss)} -40 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -130 20 -150 {lab=d}
C {lab_pin.sym} 20 -150 0 1 {name=l1
lab=d}
N 20 -70 20 -50 {lab=s}
C {lab_pin.sym} 20 -50 0 1 {name=l2
lab=s}
N -20 -100 -40 -100 {lab=g}
C {lab_pin.sym} -40 -100 0 0 {name=l3
lab=g}
N 20 -100 110 -100 {lab=vss}
C {lab_pin.sym} 110 -100 0 1 {name=l4
lab=vss}
C {ipin.sym} -260 -140 0 0 {name=p1
lab=d
sim_pinnumber=1}
C {ipin.sym} -260 -120 0 0 {name=p2
lab=g
sim_pinnumber=2}
C {ipin.sym} -260 -100 0 0 {name=p3
lab=s
sim_pinnumber=3}
C {iopin.sym} -260 -80 0 0 {name=p4
lab=vss
sim_pinnumber=4}
