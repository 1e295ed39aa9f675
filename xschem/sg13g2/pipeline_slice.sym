v {xschem version=3.4.7 file_version=1.2
* pipeline_slice symbol, sg13g2: written by elmpac.schematic from sizes_sg13g2.toml.
* Generated: run make schematics KIT=sg13g2 (python -m elmpac.schematic sg13g2) rather than editing.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -90 -20 90 -20 {}
L 4 90 -20 90 1440 {}
L 4 90 1440 -90 1440 {}
L 4 -90 1440 -90 -20 {}
L 4 -110 0 -90 0 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=wbus[0] dir=in sim_pinnumber=1}
T {wbus[0]} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=wbus[1] dir=in sim_pinnumber=2}
T {wbus[1]} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
B 5 -112.5 37.5 -107.5 42.5 {name=wbus[2] dir=in sim_pinnumber=3}
T {wbus[2]} -85 34 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
B 5 -112.5 57.5 -107.5 62.5 {name=wbus[3] dir=in sim_pinnumber=4}
T {wbus[3]} -85 54 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
B 5 -112.5 77.5 -107.5 82.5 {name=wbus[4] dir=in sim_pinnumber=5}
T {wbus[4]} -85 74 0 0 0.2 0.2 {}
L 4 -110 100 -90 100 {}
B 5 -112.5 97.5 -107.5 102.5 {name=wbus[5] dir=in sim_pinnumber=6}
T {wbus[5]} -85 94 0 0 0.2 0.2 {}
L 4 -110 120 -90 120 {}
B 5 -112.5 117.5 -107.5 122.5 {name=wbus[6] dir=in sim_pinnumber=7}
T {wbus[6]} -85 114 0 0 0.2 0.2 {}
L 4 -110 140 -90 140 {}
B 5 -112.5 137.5 -107.5 142.5 {name=wbus[7] dir=in sim_pinnumber=8}
T {wbus[7]} -85 134 0 0 0.2 0.2 {}
L 4 110 0 90 0 {}
B 5 107.5 -2.5 112.5 2.5 {name=rbus[0] dir=out sim_pinnumber=9}
T {rbus[0]} 85 -6 0 1 0.2 0.2 {}
L 4 110 20 90 20 {}
B 5 107.5 17.5 112.5 22.5 {name=rbus[1] dir=out sim_pinnumber=10}
T {rbus[1]} 85 14 0 1 0.2 0.2 {}
L 4 110 40 90 40 {}
B 5 107.5 37.5 112.5 42.5 {name=rbus[2] dir=out sim_pinnumber=11}
T {rbus[2]} 85 34 0 1 0.2 0.2 {}
L 4 110 60 90 60 {}
B 5 107.5 57.5 112.5 62.5 {name=rbus[3] dir=out sim_pinnumber=12}
T {rbus[3]} 85 54 0 1 0.2 0.2 {}
L 4 110 80 90 80 {}
B 5 107.5 77.5 112.5 82.5 {name=rbus[4] dir=out sim_pinnumber=13}
T {rbus[4]} 85 74 0 1 0.2 0.2 {}
L 4 110 100 90 100 {}
B 5 107.5 97.5 112.5 102.5 {name=rbus[5] dir=out sim_pinnumber=14}
T {rbus[5]} 85 94 0 1 0.2 0.2 {}
L 4 110 120 90 120 {}
B 5 107.5 117.5 112.5 122.5 {name=rbus[6] dir=out sim_pinnumber=15}
T {rbus[6]} 85 114 0 1 0.2 0.2 {}
L 4 110 140 90 140 {}
B 5 107.5 137.5 112.5 142.5 {name=rbus[7] dir=out sim_pinnumber=16}
T {rbus[7]} 85 134 0 1 0.2 0.2 {}
L 4 -110 160 -90 160 {}
B 5 -112.5 157.5 -107.5 162.5 {name=wen[0] dir=in sim_pinnumber=17}
T {wen[0]} -85 154 0 0 0.2 0.2 {}
L 4 -110 180 -90 180 {}
B 5 -112.5 177.5 -107.5 182.5 {name=wen[1] dir=in sim_pinnumber=18}
T {wen[1]} -85 174 0 0 0.2 0.2 {}
L 4 -110 200 -90 200 {}
B 5 -112.5 197.5 -107.5 202.5 {name=wen[2] dir=in sim_pinnumber=19}
T {wen[2]} -85 194 0 0 0.2 0.2 {}
L 4 -110 220 -90 220 {}
B 5 -112.5 217.5 -107.5 222.5 {name=wen[3] dir=in sim_pinnumber=20}
T {wen[3]} -85 214 0 0 0.2 0.2 {}
L 4 -110 240 -90 240 {}
B 5 -112.5 237.5 -107.5 242.5 {name=wen[4] dir=in sim_pinnumber=21}
T {wen[4]} -85 234 0 0 0.2 0.2 {}
L 4 -110 260 -90 260 {}
B 5 -112.5 257.5 -107.5 262.5 {name=wen[5] dir=in sim_pinnumber=22}
T {wen[5]} -85 254 0 0 0.2 0.2 {}
L 4 -110 280 -90 280 {}
B 5 -112.5 277.5 -107.5 282.5 {name=wen[6] dir=in sim_pinnumber=23}
T {wen[6]} -85 274 0 0 0.2 0.2 {}
L 4 -110 300 -90 300 {}
B 5 -112.5 297.5 -107.5 302.5 {name=wen[7] dir=in sim_pinnumber=24}
T {wen[7]} -85 294 0 0 0.2 0.2 {}
L 4 -110 320 -90 320 {}
B 5 -112.5 317.5 -107.5 322.5 {name=wen[8] dir=in sim_pinnumber=25}
T {wen[8]} -85 314 0 0 0.2 0.2 {}
L 4 -110 340 -90 340 {}
B 5 -112.5 337.5 -107.5 342.5 {name=wen[9] dir=in sim_pinnumber=26}
T {wen[9]} -85 334 0 0 0.2 0.2 {}
L 4 -110 360 -90 360 {}
B 5 -112.5 357.5 -107.5 362.5 {name=wen[10] dir=in sim_pinnumber=27}
T {wen[10]} -85 354 0 0 0.2 0.2 {}
L 4 -110 380 -90 380 {}
B 5 -112.5 377.5 -107.5 382.5 {name=wen[11] dir=in sim_pinnumber=28}
T {wen[11]} -85 374 0 0 0.2 0.2 {}
L 4 -110 400 -90 400 {}
B 5 -112.5 397.5 -107.5 402.5 {name=wen[12] dir=in sim_pinnumber=29}
T {wen[12]} -85 394 0 0 0.2 0.2 {}
L 4 -110 420 -90 420 {}
B 5 -112.5 417.5 -107.5 422.5 {name=wen[13] dir=in sim_pinnumber=30}
T {wen[13]} -85 414 0 0 0.2 0.2 {}
L 4 -110 440 -90 440 {}
B 5 -112.5 437.5 -107.5 442.5 {name=wen[14] dir=in sim_pinnumber=31}
T {wen[14]} -85 434 0 0 0.2 0.2 {}
L 4 -110 460 -90 460 {}
B 5 -112.5 457.5 -107.5 462.5 {name=wen[15] dir=in sim_pinnumber=32}
T {wen[15]} -85 454 0 0 0.2 0.2 {}
L 4 -110 480 -90 480 {}
B 5 -112.5 477.5 -107.5 482.5 {name=wen_b[0] dir=in sim_pinnumber=33}
T {wen_b[0]} -85 474 0 0 0.2 0.2 {}
L 4 -110 500 -90 500 {}
B 5 -112.5 497.5 -107.5 502.5 {name=wen_b[1] dir=in sim_pinnumber=34}
T {wen_b[1]} -85 494 0 0 0.2 0.2 {}
L 4 -110 520 -90 520 {}
B 5 -112.5 517.5 -107.5 522.5 {name=wen_b[2] dir=in sim_pinnumber=35}
T {wen_b[2]} -85 514 0 0 0.2 0.2 {}
L 4 -110 540 -90 540 {}
B 5 -112.5 537.5 -107.5 542.5 {name=wen_b[3] dir=in sim_pinnumber=36}
T {wen_b[3]} -85 534 0 0 0.2 0.2 {}
L 4 -110 560 -90 560 {}
B 5 -112.5 557.5 -107.5 562.5 {name=wen_b[4] dir=in sim_pinnumber=37}
T {wen_b[4]} -85 554 0 0 0.2 0.2 {}
L 4 -110 580 -90 580 {}
B 5 -112.5 577.5 -107.5 582.5 {name=wen_b[5] dir=in sim_pinnumber=38}
T {wen_b[5]} -85 574 0 0 0.2 0.2 {}
L 4 -110 600 -90 600 {}
B 5 -112.5 597.5 -107.5 602.5 {name=wen_b[6] dir=in sim_pinnumber=39}
T {wen_b[6]} -85 594 0 0 0.2 0.2 {}
L 4 -110 620 -90 620 {}
B 5 -112.5 617.5 -107.5 622.5 {name=wen_b[7] dir=in sim_pinnumber=40}
T {wen_b[7]} -85 614 0 0 0.2 0.2 {}
L 4 -110 640 -90 640 {}
B 5 -112.5 637.5 -107.5 642.5 {name=wen_b[8] dir=in sim_pinnumber=41}
T {wen_b[8]} -85 634 0 0 0.2 0.2 {}
L 4 -110 660 -90 660 {}
B 5 -112.5 657.5 -107.5 662.5 {name=wen_b[9] dir=in sim_pinnumber=42}
T {wen_b[9]} -85 654 0 0 0.2 0.2 {}
L 4 -110 680 -90 680 {}
B 5 -112.5 677.5 -107.5 682.5 {name=wen_b[10] dir=in sim_pinnumber=43}
T {wen_b[10]} -85 674 0 0 0.2 0.2 {}
L 4 -110 700 -90 700 {}
B 5 -112.5 697.5 -107.5 702.5 {name=wen_b[11] dir=in sim_pinnumber=44}
T {wen_b[11]} -85 694 0 0 0.2 0.2 {}
L 4 -110 720 -90 720 {}
B 5 -112.5 717.5 -107.5 722.5 {name=wen_b[12] dir=in sim_pinnumber=45}
T {wen_b[12]} -85 714 0 0 0.2 0.2 {}
L 4 -110 740 -90 740 {}
B 5 -112.5 737.5 -107.5 742.5 {name=wen_b[13] dir=in sim_pinnumber=46}
T {wen_b[13]} -85 734 0 0 0.2 0.2 {}
L 4 -110 760 -90 760 {}
B 5 -112.5 757.5 -107.5 762.5 {name=wen_b[14] dir=in sim_pinnumber=47}
T {wen_b[14]} -85 754 0 0 0.2 0.2 {}
L 4 -110 780 -90 780 {}
B 5 -112.5 777.5 -107.5 782.5 {name=wen_b[15] dir=in sim_pinnumber=48}
T {wen_b[15]} -85 774 0 0 0.2 0.2 {}
L 4 -110 800 -90 800 {}
B 5 -112.5 797.5 -107.5 802.5 {name=ren[0] dir=in sim_pinnumber=49}
T {ren[0]} -85 794 0 0 0.2 0.2 {}
L 4 -110 820 -90 820 {}
B 5 -112.5 817.5 -107.5 822.5 {name=ren[1] dir=in sim_pinnumber=50}
T {ren[1]} -85 814 0 0 0.2 0.2 {}
L 4 -110 840 -90 840 {}
B 5 -112.5 837.5 -107.5 842.5 {name=ren[2] dir=in sim_pinnumber=51}
T {ren[2]} -85 834 0 0 0.2 0.2 {}
L 4 -110 860 -90 860 {}
B 5 -112.5 857.5 -107.5 862.5 {name=ren[3] dir=in sim_pinnumber=52}
T {ren[3]} -85 854 0 0 0.2 0.2 {}
L 4 -110 880 -90 880 {}
B 5 -112.5 877.5 -107.5 882.5 {name=ren[4] dir=in sim_pinnumber=53}
T {ren[4]} -85 874 0 0 0.2 0.2 {}
L 4 -110 900 -90 900 {}
B 5 -112.5 897.5 -107.5 902.5 {name=ren[5] dir=in sim_pinnumber=54}
T {ren[5]} -85 894 0 0 0.2 0.2 {}
L 4 -110 920 -90 920 {}
B 5 -112.5 917.5 -107.5 922.5 {name=ren[6] dir=in sim_pinnumber=55}
T {ren[6]} -85 914 0 0 0.2 0.2 {}
L 4 -110 940 -90 940 {}
B 5 -112.5 937.5 -107.5 942.5 {name=ren[7] dir=in sim_pinnumber=56}
T {ren[7]} -85 934 0 0 0.2 0.2 {}
L 4 -110 960 -90 960 {}
B 5 -112.5 957.5 -107.5 962.5 {name=ren[8] dir=in sim_pinnumber=57}
T {ren[8]} -85 954 0 0 0.2 0.2 {}
L 4 -110 980 -90 980 {}
B 5 -112.5 977.5 -107.5 982.5 {name=ren[9] dir=in sim_pinnumber=58}
T {ren[9]} -85 974 0 0 0.2 0.2 {}
L 4 -110 1000 -90 1000 {}
B 5 -112.5 997.5 -107.5 1002.5 {name=ren[10] dir=in sim_pinnumber=59}
T {ren[10]} -85 994 0 0 0.2 0.2 {}
L 4 -110 1020 -90 1020 {}
B 5 -112.5 1017.5 -107.5 1022.5 {name=ren[11] dir=in sim_pinnumber=60}
T {ren[11]} -85 1014 0 0 0.2 0.2 {}
L 4 -110 1040 -90 1040 {}
B 5 -112.5 1037.5 -107.5 1042.5 {name=ren[12] dir=in sim_pinnumber=61}
T {ren[12]} -85 1034 0 0 0.2 0.2 {}
L 4 -110 1060 -90 1060 {}
B 5 -112.5 1057.5 -107.5 1062.5 {name=ren[13] dir=in sim_pinnumber=62}
T {ren[13]} -85 1054 0 0 0.2 0.2 {}
L 4 -110 1080 -90 1080 {}
B 5 -112.5 1077.5 -107.5 1082.5 {name=ren[14] dir=in sim_pinnumber=63}
T {ren[14]} -85 1074 0 0 0.2 0.2 {}
L 4 -110 1100 -90 1100 {}
B 5 -112.5 1097.5 -107.5 1102.5 {name=ren[15] dir=in sim_pinnumber=64}
T {ren[15]} -85 1094 0 0 0.2 0.2 {}
L 4 -110 1120 -90 1120 {}
B 5 -112.5 1117.5 -107.5 1122.5 {name=ren_b[0] dir=in sim_pinnumber=65}
T {ren_b[0]} -85 1114 0 0 0.2 0.2 {}
L 4 -110 1140 -90 1140 {}
B 5 -112.5 1137.5 -107.5 1142.5 {name=ren_b[1] dir=in sim_pinnumber=66}
T {ren_b[1]} -85 1134 0 0 0.2 0.2 {}
L 4 -110 1160 -90 1160 {}
B 5 -112.5 1157.5 -107.5 1162.5 {name=ren_b[2] dir=in sim_pinnumber=67}
T {ren_b[2]} -85 1154 0 0 0.2 0.2 {}
L 4 -110 1180 -90 1180 {}
B 5 -112.5 1177.5 -107.5 1182.5 {name=ren_b[3] dir=in sim_pinnumber=68}
T {ren_b[3]} -85 1174 0 0 0.2 0.2 {}
L 4 -110 1200 -90 1200 {}
B 5 -112.5 1197.5 -107.5 1202.5 {name=ren_b[4] dir=in sim_pinnumber=69}
T {ren_b[4]} -85 1194 0 0 0.2 0.2 {}
L 4 -110 1220 -90 1220 {}
B 5 -112.5 1217.5 -107.5 1222.5 {name=ren_b[5] dir=in sim_pinnumber=70}
T {ren_b[5]} -85 1214 0 0 0.2 0.2 {}
L 4 -110 1240 -90 1240 {}
B 5 -112.5 1237.5 -107.5 1242.5 {name=ren_b[6] dir=in sim_pinnumber=71}
T {ren_b[6]} -85 1234 0 0 0.2 0.2 {}
L 4 -110 1260 -90 1260 {}
B 5 -112.5 1257.5 -107.5 1262.5 {name=ren_b[7] dir=in sim_pinnumber=72}
T {ren_b[7]} -85 1254 0 0 0.2 0.2 {}
L 4 -110 1280 -90 1280 {}
B 5 -112.5 1277.5 -107.5 1282.5 {name=ren_b[8] dir=in sim_pinnumber=73}
T {ren_b[8]} -85 1274 0 0 0.2 0.2 {}
L 4 -110 1300 -90 1300 {}
B 5 -112.5 1297.5 -107.5 1302.5 {name=ren_b[9] dir=in sim_pinnumber=74}
T {ren_b[9]} -85 1294 0 0 0.2 0.2 {}
L 4 -110 1320 -90 1320 {}
B 5 -112.5 1317.5 -107.5 1322.5 {name=ren_b[10] dir=in sim_pinnumber=75}
T {ren_b[10]} -85 1314 0 0 0.2 0.2 {}
L 4 -110 1340 -90 1340 {}
B 5 -112.5 1337.5 -107.5 1342.5 {name=ren_b[11] dir=in sim_pinnumber=76}
T {ren_b[11]} -85 1334 0 0 0.2 0.2 {}
L 4 -110 1360 -90 1360 {}
B 5 -112.5 1357.5 -107.5 1362.5 {name=ren_b[12] dir=in sim_pinnumber=77}
T {ren_b[12]} -85 1354 0 0 0.2 0.2 {}
L 4 -110 1380 -90 1380 {}
B 5 -112.5 1377.5 -107.5 1382.5 {name=ren_b[13] dir=in sim_pinnumber=78}
T {ren_b[13]} -85 1374 0 0 0.2 0.2 {}
L 4 -110 1400 -90 1400 {}
B 5 -112.5 1397.5 -107.5 1402.5 {name=ren_b[14] dir=in sim_pinnumber=79}
T {ren_b[14]} -85 1394 0 0 0.2 0.2 {}
L 4 -110 1420 -90 1420 {}
B 5 -112.5 1417.5 -107.5 1422.5 {name=ren_b[15] dir=in sim_pinnumber=80}
T {ren_b[15]} -85 1414 0 0 0.2 0.2 {}
L 4 110 160 90 160 {}
B 5 107.5 157.5 112.5 162.5 {name=vdd dir=inout sim_pinnumber=81}
T {vdd} 85 154 0 1 0.2 0.2 {}
L 4 110 180 90 180 {}
B 5 107.5 177.5 112.5 182.5 {name=vss dir=inout sim_pinnumber=82}
T {vss} 85 174 0 1 0.2 0.2 {}
T {@symname} 0 1445 0 0 0.3 0.3 {hcenter=true}
T {@name} -90 -40 0 0 0.25 0.25 {}
