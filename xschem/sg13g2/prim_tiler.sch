v {xschem version=3.4.7 file_version=1.2
* prim_tiler, sg13g2: written by elmpac.schematic from sizes_sg13g2.toml.
* Generated: run make schematics KIT=sg13g2 (python -m elmpac.schematic sg13g2) rather than editing.
}
G {}
K {}
V {}
S {}
E {}
C {pipeline_cell.sym} 0 0 0 0 {name=x00}
N -80 0 -100 0 {lab=wbus0}
C {lab_pin.sym} -100 0 0 0 {name=l1
lab=wbus0}
N 80 0 100 0 {lab=rbus0}
C {lab_pin.sym} 100 0 0 1 {name=l2
lab=rbus0}
N -80 20 -100 20 {lab=wen0}
C {lab_pin.sym} -100 20 0 0 {name=l3
lab=wen0}
N -80 40 -100 40 {lab=wen_b0}
C {lab_pin.sym} -100 40 0 0 {name=l4
lab=wen_b0}
N -80 60 -100 60 {lab=ren0}
C {lab_pin.sym} -100 60 0 0 {name=l5
lab=ren0}
N -80 80 -100 80 {lab=ren_b0}
C {lab_pin.sym} -100 80 0 0 {name=l6
lab=ren_b0}
N 80 20 100 20 {lab=vdd}
C {lab_pin.sym} 100 20 0 1 {name=l7
lab=vdd}
N 80 40 100 40 {lab=vss}
C {lab_pin.sym} 100 40 0 1 {name=l8
lab=vss}
C {pipeline_cell.sym} 400 0 0 0 {name=x01}
N 320 0 300 0 {lab=wbus0}
C {lab_pin.sym} 300 0 0 0 {name=l9
lab=wbus0}
N 480 0 500 0 {lab=rbus0}
C {lab_pin.sym} 500 0 0 1 {name=l10
lab=rbus0}
N 320 20 300 20 {lab=wen1}
C {lab_pin.sym} 300 20 0 0 {name=l11
lab=wen1}
N 320 40 300 40 {lab=wen_b1}
C {lab_pin.sym} 300 40 0 0 {name=l12
lab=wen_b1}
N 320 60 300 60 {lab=ren1}
C {lab_pin.sym} 300 60 0 0 {name=l13
lab=ren1}
N 320 80 300 80 {lab=ren_b1}
C {lab_pin.sym} 300 80 0 0 {name=l14
lab=ren_b1}
N 480 20 500 20 {lab=vdd}
C {lab_pin.sym} 500 20 0 1 {name=l15
lab=vdd}
N 480 40 500 40 {lab=vss}
C {lab_pin.sym} 500 40 0 1 {name=l16
lab=vss}
C {pipeline_cell.sym} 800 0 0 0 {name=x02}
N 720 0 700 0 {lab=wbus0}
C {lab_pin.sym} 700 0 0 0 {name=l17
lab=wbus0}
N 880 0 900 0 {lab=rbus0}
C {lab_pin.sym} 900 0 0 1 {name=l18
lab=rbus0}
N 720 20 700 20 {lab=wen2}
C {lab_pin.sym} 700 20 0 0 {name=l19
lab=wen2}
N 720 40 700 40 {lab=wen_b2}
C {lab_pin.sym} 700 40 0 0 {name=l20
lab=wen_b2}
N 720 60 700 60 {lab=ren2}
C {lab_pin.sym} 700 60 0 0 {name=l21
lab=ren2}
N 720 80 700 80 {lab=ren_b2}
C {lab_pin.sym} 700 80 0 0 {name=l22
lab=ren_b2}
N 880 20 900 20 {lab=vdd}
C {lab_pin.sym} 900 20 0 1 {name=l23
lab=vdd}
N 880 40 900 40 {lab=vss}
C {lab_pin.sym} 900 40 0 1 {name=l24
lab=vss}
C {pipeline_cell.sym} 0 300 0 0 {name=x10}
N -80 300 -100 300 {lab=wbus1}
C {lab_pin.sym} -100 300 0 0 {name=l25
lab=wbus1}
N 80 300 100 300 {lab=rbus1}
C {lab_pin.sym} 100 300 0 1 {name=l26
lab=rbus1}
N -80 320 -100 320 {lab=wen0}
C {lab_pin.sym} -100 320 0 0 {name=l27
lab=wen0}
N -80 340 -100 340 {lab=wen_b0}
C {lab_pin.sym} -100 340 0 0 {name=l28
lab=wen_b0}
N -80 360 -100 360 {lab=ren0}
C {lab_pin.sym} -100 360 0 0 {name=l29
lab=ren0}
N -80 380 -100 380 {lab=ren_b0}
C {lab_pin.sym} -100 380 0 0 {name=l30
lab=ren_b0}
N 80 320 100 320 {lab=vdd}
C {lab_pin.sym} 100 320 0 1 {name=l31
lab=vdd}
N 80 340 100 340 {lab=vss}
C {lab_pin.sym} 100 340 0 1 {name=l32
lab=vss}
C {pipeline_cell.sym} 400 300 0 0 {name=x11}
N 320 300 300 300 {lab=wbus1}
C {lab_pin.sym} 300 300 0 0 {name=l33
lab=wbus1}
N 480 300 500 300 {lab=rbus1}
C {lab_pin.sym} 500 300 0 1 {name=l34
lab=rbus1}
N 320 320 300 320 {lab=wen1}
C {lab_pin.sym} 300 320 0 0 {name=l35
lab=wen1}
N 320 340 300 340 {lab=wen_b1}
C {lab_pin.sym} 300 340 0 0 {name=l36
lab=wen_b1}
N 320 360 300 360 {lab=ren1}
C {lab_pin.sym} 300 360 0 0 {name=l37
lab=ren1}
N 320 380 300 380 {lab=ren_b1}
C {lab_pin.sym} 300 380 0 0 {name=l38
lab=ren_b1}
N 480 320 500 320 {lab=vdd}
C {lab_pin.sym} 500 320 0 1 {name=l39
lab=vdd}
N 480 340 500 340 {lab=vss}
C {lab_pin.sym} 500 340 0 1 {name=l40
lab=vss}
C {pipeline_cell.sym} 800 300 0 0 {name=x12}
N 720 300 700 300 {lab=wbus1}
C {lab_pin.sym} 700 300 0 0 {name=l41
lab=wbus1}
N 880 300 900 300 {lab=rbus1}
C {lab_pin.sym} 900 300 0 1 {name=l42
lab=rbus1}
N 720 320 700 320 {lab=wen2}
C {lab_pin.sym} 700 320 0 0 {name=l43
lab=wen2}
N 720 340 700 340 {lab=wen_b2}
C {lab_pin.sym} 700 340 0 0 {name=l44
lab=wen_b2}
N 720 360 700 360 {lab=ren2}
C {lab_pin.sym} 700 360 0 0 {name=l45
lab=ren2}
N 720 380 700 380 {lab=ren_b2}
C {lab_pin.sym} 700 380 0 0 {name=l46
lab=ren_b2}
N 880 320 900 320 {lab=vdd}
C {lab_pin.sym} 900 320 0 1 {name=l47
lab=vdd}
N 880 340 900 340 {lab=vss}
C {lab_pin.sym} 900 340 0 1 {name=l48
lab=vss}
C {pipeline_cell.sym} 0 600 0 0 {name=x20}
N -80 600 -100 600 {lab=wbus2}
C {lab_pin.sym} -100 600 0 0 {name=l49
lab=wbus2}
N 80 600 100 600 {lab=rbus2}
C {lab_pin.sym} 100 600 0 1 {name=l50
lab=rbus2}
N -80 620 -100 620 {lab=wen0}
C {lab_pin.sym} -100 620 0 0 {name=l51
lab=wen0}
N -80 640 -100 640 {lab=wen_b0}
C {lab_pin.sym} -100 640 0 0 {name=l52
lab=wen_b0}
N -80 660 -100 660 {lab=ren0}
C {lab_pin.sym} -100 660 0 0 {name=l53
lab=ren0}
N -80 680 -100 680 {lab=ren_b0}
C {lab_pin.sym} -100 680 0 0 {name=l54
lab=ren_b0}
N 80 620 100 620 {lab=vdd}
C {lab_pin.sym} 100 620 0 1 {name=l55
lab=vdd}
N 80 640 100 640 {lab=vss}
C {lab_pin.sym} 100 640 0 1 {name=l56
lab=vss}
C {pipeline_cell.sym} 400 600 0 0 {name=x21}
N 320 600 300 600 {lab=wbus2}
C {lab_pin.sym} 300 600 0 0 {name=l57
lab=wbus2}
N 480 600 500 600 {lab=rbus2}
C {lab_pin.sym} 500 600 0 1 {name=l58
lab=rbus2}
N 320 620 300 620 {lab=wen1}
C {lab_pin.sym} 300 620 0 0 {name=l59
lab=wen1}
N 320 640 300 640 {lab=wen_b1}
C {lab_pin.sym} 300 640 0 0 {name=l60
lab=wen_b1}
N 320 660 300 660 {lab=ren1}
C {lab_pin.sym} 300 660 0 0 {name=l61
lab=ren1}
N 320 680 300 680 {lab=ren_b1}
C {lab_pin.sym} 300 680 0 0 {name=l62
lab=ren_b1}
N 480 620 500 620 {lab=vdd}
C {lab_pin.sym} 500 620 0 1 {name=l63
lab=vdd}
N 480 640 500 640 {lab=vss}
C {lab_pin.sym} 500 640 0 1 {name=l64
lab=vss}
C {pipeline_cell.sym} 800 600 0 0 {name=x22}
N 720 600 700 600 {lab=wbus2}
C {lab_pin.sym} 700 600 0 0 {name=l65
lab=wbus2}
N 880 600 900 600 {lab=rbus2}
C {lab_pin.sym} 900 600 0 1 {name=l66
lab=rbus2}
N 720 620 700 620 {lab=wen2}
C {lab_pin.sym} 700 620 0 0 {name=l67
lab=wen2}
N 720 640 700 640 {lab=wen_b2}
C {lab_pin.sym} 700 640 0 0 {name=l68
lab=wen_b2}
N 720 660 700 660 {lab=ren2}
C {lab_pin.sym} 700 660 0 0 {name=l69
lab=ren2}
N 720 680 700 680 {lab=ren_b2}
C {lab_pin.sym} 700 680 0 0 {name=l70
lab=ren_b2}
N 880 620 900 620 {lab=vdd}
C {lab_pin.sym} 900 620 0 1 {name=l71
lab=vdd}
N 880 640 900 640 {lab=vss}
C {lab_pin.sym} 900 640 0 1 {name=l72
lab=vss}
C {ipin.sym} -300 0 0 0 {name=p1
lab=wbus0
sim_pinnumber=1}
C {ipin.sym} -300 20 0 0 {name=p2
lab=wbus1
sim_pinnumber=2}
C {ipin.sym} -300 40 0 0 {name=p3
lab=wbus2
sim_pinnumber=3}
C {opin.sym} -300 60 0 0 {name=p4
lab=rbus0
sim_pinnumber=4}
C {opin.sym} -300 80 0 0 {name=p5
lab=rbus1
sim_pinnumber=5}
C {opin.sym} -300 100 0 0 {name=p6
lab=rbus2
sim_pinnumber=6}
C {ipin.sym} -300 120 0 0 {name=p7
lab=wen0
sim_pinnumber=7}
C {ipin.sym} -300 140 0 0 {name=p8
lab=wen1
sim_pinnumber=8}
C {ipin.sym} -300 160 0 0 {name=p9
lab=wen2
sim_pinnumber=9}
C {ipin.sym} -300 180 0 0 {name=p10
lab=wen_b0
sim_pinnumber=10}
C {ipin.sym} -300 200 0 0 {name=p11
lab=wen_b1
sim_pinnumber=11}
C {ipin.sym} -300 220 0 0 {name=p12
lab=wen_b2
sim_pinnumber=12}
C {ipin.sym} -300 240 0 0 {name=p13
lab=ren0
sim_pinnumber=13}
C {ipin.sym} -300 260 0 0 {name=p14
lab=ren1
sim_pinnumber=14}
C {ipin.sym} -300 280 0 0 {name=p15
lab=ren2
sim_pinnumber=15}
C {ipin.sym} -300 300 0 0 {name=p16
lab=ren_b0
sim_pinnumber=16}
C {ipin.sym} -300 320 0 0 {name=p17
lab=ren_b1
sim_pinnumber=17}
C {ipin.sym} -300 340 0 0 {name=p18
lab=ren_b2
sim_pinnumber=18}
C {iopin.sym} -300 360 0 0 {name=p19
lab=vdd
sim_pinnumber=19}
C {iopin.sym} -300 380 0 0 {name=p20
lab=vss
sim_pinnumber=20}
