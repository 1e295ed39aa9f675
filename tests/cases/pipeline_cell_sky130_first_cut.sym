v {xschem version=3.4.7 file_version=1.2
* pipeline_cell symbol, sky130: written by elmpac.schematic from a sizes table given to it.
* Generated: run make schematics KIT=sky130 (python -m elmpac.schematic sky130) rather than editing.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=wbus dir=in sim_pinnumber=1}
T {wbus} -55 -6 0 0 0.2 0.2 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=rbus dir=out sim_pinnumber=2}
T {rbus} 55 -6 0 1 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=wen dir=in sim_pinnumber=3}
T {wen} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=wen_b dir=in sim_pinnumber=4}
T {wen_b} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ren dir=in sim_pinnumber=5}
T {ren} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ren_b dir=in sim_pinnumber=6}
T {ren_b} -55 74 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout sim_pinnumber=7}
T {vdd} 55 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout sim_pinnumber=8}
T {vss} 55 34 0 1 0.2 0.2 {}
T {@symname} 0 105 0 0 0.3 0.3 {hcenter=true}
T {@name} -60 -40 0 0 0.25 0.25 {}
