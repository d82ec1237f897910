v {xschem version=3.4.8RC file_version=1.2
made from drive.sch by make symbols (xschem make_symbol)
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 1320 -100 1320 -100 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 110 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=clk dir=in}
L 4 -120 40 -100 40 {}
T {clk} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=hold dir=in}
L 4 -120 60 -100 60 {}
T {hold} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pre dir=in}
L 4 -120 80 -100 80 {}
T {pre} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=az dir=in}
L 4 -120 100 -100 100 {}
T {az} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=sel0 dir=in}
L 4 -120 120 -100 120 {}
T {sel0} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=sel1 dir=in}
L 4 -120 140 -100 140 {}
T {sel1} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=sel2 dir=in}
L 4 -120 160 -100 160 {}
T {sel2} -95 154 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=sel3 dir=in}
L 4 -120 180 -100 180 {}
T {sel3} -95 174 0 0 0.15 0.15 {}
B 5 -122.5 197.5 -117.5 202.5 {name=sel4 dir=in}
L 4 -120 200 -100 200 {}
T {sel4} -95 194 0 0 0.15 0.15 {}
B 5 -122.5 217.5 -117.5 222.5 {name=sel5 dir=in}
L 4 -120 220 -100 220 {}
T {sel5} -95 214 0 0 0.15 0.15 {}
B 5 -122.5 237.5 -117.5 242.5 {name=sel6 dir=in}
L 4 -120 240 -100 240 {}
T {sel6} -95 234 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=sel7 dir=in}
L 4 -120 260 -100 260 {}
T {sel7} -95 254 0 0 0.15 0.15 {}
B 5 -122.5 277.5 -117.5 282.5 {name=sel8 dir=in}
L 4 -120 280 -100 280 {}
T {sel8} -95 274 0 0 0.15 0.15 {}
B 5 -122.5 297.5 -117.5 302.5 {name=neg dir=in}
L 4 -120 300 -100 300 {}
T {neg} -95 294 0 0 0.15 0.15 {}
B 5 -122.5 317.5 -117.5 322.5 {name=take dir=in}
L 4 -120 320 -100 320 {}
T {take} -95 314 0 0 0.15 0.15 {}
B 5 -122.5 337.5 -117.5 342.5 {name=xfer dir=in}
L 4 -120 340 -100 340 {}
T {xfer} -95 334 0 0 0.15 0.15 {}
B 5 -122.5 357.5 -117.5 362.5 {name=samp dir=in}
L 4 -120 360 -100 360 {}
T {samp} -95 354 0 0 0.15 0.15 {}
B 5 -122.5 377.5 -117.5 382.5 {name=strobe dir=in}
L 4 -120 380 -100 380 {}
T {strobe} -95 374 0 0 0.15 0.15 {}
B 5 -122.5 397.5 -117.5 402.5 {name=clr_in dir=in}
L 4 -120 400 -100 400 {}
T {clr_in} -95 394 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=p1 dir=out}
L 4 100 0 120 0 {}
T {p1} 95 -6 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=p1_b dir=out}
L 4 100 20 120 20 {}
T {p1_b} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=p1d dir=out}
L 4 100 40 120 40 {}
T {p1d} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=p1d_b dir=out}
L 4 100 60 120 60 {}
T {p1d_b} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=p2 dir=out}
L 4 100 80 120 80 {}
T {p2} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=p2_b dir=out}
L 4 100 100 120 100 {}
T {p2_b} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=p2d dir=out}
L 4 100 120 120 120 {}
T {p2d} 95 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=p2d_b dir=out}
L 4 100 140 120 140 {}
T {p2d_b} 95 134 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=az1 dir=out}
L 4 100 160 120 160 {}
T {az1} 95 154 0 1 0.15 0.15 {}
B 5 117.5 177.5 122.5 182.5 {name=az1_b dir=out}
L 4 100 180 120 180 {}
T {az1_b} 95 174 0 1 0.15 0.15 {}
B 5 117.5 197.5 122.5 202.5 {name=az2 dir=out}
L 4 100 200 120 200 {}
T {az2} 95 194 0 1 0.15 0.15 {}
B 5 117.5 217.5 122.5 222.5 {name=az2_b dir=out}
L 4 100 220 120 220 {}
T {az2_b} 95 214 0 1 0.15 0.15 {}
B 5 117.5 237.5 122.5 242.5 {name=holdo dir=out}
L 4 100 240 120 240 {}
T {holdo} 95 234 0 1 0.15 0.15 {}
B 5 117.5 257.5 122.5 262.5 {name=preo dir=out}
L 4 100 260 120 260 {}
T {preo} 95 254 0 1 0.15 0.15 {}
B 5 117.5 277.5 122.5 282.5 {name=pre_b dir=out}
L 4 100 280 120 280 {}
T {pre_b} 95 274 0 1 0.15 0.15 {}
B 5 117.5 297.5 122.5 302.5 {name=sampo dir=out}
L 4 100 300 120 300 {}
T {sampo} 95 294 0 1 0.15 0.15 {}
B 5 117.5 317.5 122.5 322.5 {name=samp_b dir=out}
L 4 100 320 120 320 {}
T {samp_b} 95 314 0 1 0.15 0.15 {}
B 5 117.5 337.5 122.5 342.5 {name=samd dir=out}
L 4 100 340 120 340 {}
T {samd} 95 334 0 1 0.15 0.15 {}
B 5 117.5 357.5 122.5 362.5 {name=samd_b dir=out}
L 4 100 360 120 360 {}
T {samd_b} 95 354 0 1 0.15 0.15 {}
B 5 117.5 377.5 122.5 382.5 {name=strb dir=out}
L 4 100 380 120 380 {}
T {strb} 95 374 0 1 0.15 0.15 {}
B 5 117.5 397.5 122.5 402.5 {name=clr dir=out}
L 4 100 400 120 400 {}
T {clr} 95 394 0 1 0.15 0.15 {}
B 5 117.5 417.5 122.5 422.5 {name=pa0 dir=out}
L 4 100 420 120 420 {}
T {pa0} 95 414 0 1 0.15 0.15 {}
B 5 117.5 437.5 122.5 442.5 {name=pa1 dir=out}
L 4 100 440 120 440 {}
T {pa1} 95 434 0 1 0.15 0.15 {}
B 5 117.5 457.5 122.5 462.5 {name=pa2 dir=out}
L 4 100 460 120 460 {}
T {pa2} 95 454 0 1 0.15 0.15 {}
B 5 117.5 477.5 122.5 482.5 {name=pa3 dir=out}
L 4 100 480 120 480 {}
T {pa3} 95 474 0 1 0.15 0.15 {}
B 5 117.5 497.5 122.5 502.5 {name=pa4 dir=out}
L 4 100 500 120 500 {}
T {pa4} 95 494 0 1 0.15 0.15 {}
B 5 117.5 517.5 122.5 522.5 {name=pa5 dir=out}
L 4 100 520 120 520 {}
T {pa5} 95 514 0 1 0.15 0.15 {}
B 5 117.5 537.5 122.5 542.5 {name=pa6 dir=out}
L 4 100 540 120 540 {}
T {pa6} 95 534 0 1 0.15 0.15 {}
B 5 117.5 557.5 122.5 562.5 {name=pa7 dir=out}
L 4 100 560 120 560 {}
T {pa7} 95 554 0 1 0.15 0.15 {}
B 5 117.5 577.5 122.5 582.5 {name=pa8 dir=out}
L 4 100 580 120 580 {}
T {pa8} 95 574 0 1 0.15 0.15 {}
B 5 117.5 597.5 122.5 602.5 {name=pa0_b dir=out}
L 4 100 600 120 600 {}
T {pa0_b} 95 594 0 1 0.15 0.15 {}
B 5 117.5 617.5 122.5 622.5 {name=pa1_b dir=out}
L 4 100 620 120 620 {}
T {pa1_b} 95 614 0 1 0.15 0.15 {}
B 5 117.5 637.5 122.5 642.5 {name=pa2_b dir=out}
L 4 100 640 120 640 {}
T {pa2_b} 95 634 0 1 0.15 0.15 {}
B 5 117.5 657.5 122.5 662.5 {name=pa3_b dir=out}
L 4 100 660 120 660 {}
T {pa3_b} 95 654 0 1 0.15 0.15 {}
B 5 117.5 677.5 122.5 682.5 {name=pa4_b dir=out}
L 4 100 680 120 680 {}
T {pa4_b} 95 674 0 1 0.15 0.15 {}
B 5 117.5 697.5 122.5 702.5 {name=pa5_b dir=out}
L 4 100 700 120 700 {}
T {pa5_b} 95 694 0 1 0.15 0.15 {}
B 5 117.5 717.5 122.5 722.5 {name=pa6_b dir=out}
L 4 100 720 120 720 {}
T {pa6_b} 95 714 0 1 0.15 0.15 {}
B 5 117.5 737.5 122.5 742.5 {name=pa7_b dir=out}
L 4 100 740 120 740 {}
T {pa7_b} 95 734 0 1 0.15 0.15 {}
B 5 117.5 757.5 122.5 762.5 {name=pa8_b dir=out}
L 4 100 760 120 760 {}
T {pa8_b} 95 754 0 1 0.15 0.15 {}
B 5 117.5 777.5 122.5 782.5 {name=pb0 dir=out}
L 4 100 780 120 780 {}
T {pb0} 95 774 0 1 0.15 0.15 {}
B 5 117.5 797.5 122.5 802.5 {name=pb1 dir=out}
L 4 100 800 120 800 {}
T {pb1} 95 794 0 1 0.15 0.15 {}
B 5 117.5 817.5 122.5 822.5 {name=pb2 dir=out}
L 4 100 820 120 820 {}
T {pb2} 95 814 0 1 0.15 0.15 {}
B 5 117.5 837.5 122.5 842.5 {name=pb3 dir=out}
L 4 100 840 120 840 {}
T {pb3} 95 834 0 1 0.15 0.15 {}
B 5 117.5 857.5 122.5 862.5 {name=pb4 dir=out}
L 4 100 860 120 860 {}
T {pb4} 95 854 0 1 0.15 0.15 {}
B 5 117.5 877.5 122.5 882.5 {name=pb5 dir=out}
L 4 100 880 120 880 {}
T {pb5} 95 874 0 1 0.15 0.15 {}
B 5 117.5 897.5 122.5 902.5 {name=pb6 dir=out}
L 4 100 900 120 900 {}
T {pb6} 95 894 0 1 0.15 0.15 {}
B 5 117.5 917.5 122.5 922.5 {name=pb7 dir=out}
L 4 100 920 120 920 {}
T {pb7} 95 914 0 1 0.15 0.15 {}
B 5 117.5 937.5 122.5 942.5 {name=pb8 dir=out}
L 4 100 940 120 940 {}
T {pb8} 95 934 0 1 0.15 0.15 {}
B 5 117.5 957.5 122.5 962.5 {name=pb0_b dir=out}
L 4 100 960 120 960 {}
T {pb0_b} 95 954 0 1 0.15 0.15 {}
B 5 117.5 977.5 122.5 982.5 {name=pb1_b dir=out}
L 4 100 980 120 980 {}
T {pb1_b} 95 974 0 1 0.15 0.15 {}
B 5 117.5 997.5 122.5 1002.5 {name=pb2_b dir=out}
L 4 100 1000 120 1000 {}
T {pb2_b} 95 994 0 1 0.15 0.15 {}
B 5 117.5 1017.5 122.5 1022.5 {name=pb3_b dir=out}
L 4 100 1020 120 1020 {}
T {pb3_b} 95 1014 0 1 0.15 0.15 {}
B 5 117.5 1037.5 122.5 1042.5 {name=pb4_b dir=out}
L 4 100 1040 120 1040 {}
T {pb4_b} 95 1034 0 1 0.15 0.15 {}
B 5 117.5 1057.5 122.5 1062.5 {name=pb5_b dir=out}
L 4 100 1060 120 1060 {}
T {pb5_b} 95 1054 0 1 0.15 0.15 {}
B 5 117.5 1077.5 122.5 1082.5 {name=pb6_b dir=out}
L 4 100 1080 120 1080 {}
T {pb6_b} 95 1074 0 1 0.15 0.15 {}
B 5 117.5 1097.5 122.5 1102.5 {name=pb7_b dir=out}
L 4 100 1100 120 1100 {}
T {pb7_b} 95 1094 0 1 0.15 0.15 {}
B 5 117.5 1117.5 122.5 1122.5 {name=pb8_b dir=out}
L 4 100 1120 120 1120 {}
T {pb8_b} 95 1114 0 1 0.15 0.15 {}
B 5 117.5 1137.5 122.5 1142.5 {name=ra dir=out}
L 4 100 1140 120 1140 {}
T {ra} 95 1134 0 1 0.15 0.15 {}
B 5 117.5 1157.5 122.5 1162.5 {name=ra_b dir=out}
L 4 100 1160 120 1160 {}
T {ra_b} 95 1154 0 1 0.15 0.15 {}
B 5 117.5 1177.5 122.5 1182.5 {name=rb dir=out}
L 4 100 1180 120 1180 {}
T {rb} 95 1174 0 1 0.15 0.15 {}
B 5 117.5 1197.5 122.5 1202.5 {name=rb_b dir=out}
L 4 100 1200 120 1200 {}
T {rb_b} 95 1194 0 1 0.15 0.15 {}
B 5 117.5 1217.5 122.5 1222.5 {name=sh dir=out}
L 4 100 1220 120 1220 {}
T {sh} 95 1214 0 1 0.15 0.15 {}
B 5 117.5 1237.5 122.5 1242.5 {name=sh_b dir=out}
L 4 100 1240 120 1240 {}
T {sh_b} 95 1234 0 1 0.15 0.15 {}
B 5 117.5 1257.5 122.5 1262.5 {name=bs dir=out}
L 4 100 1260 120 1260 {}
T {bs} 95 1254 0 1 0.15 0.15 {}
B 5 117.5 1277.5 122.5 1282.5 {name=bt dir=out}
L 4 100 1280 120 1280 {}
T {bt} 95 1274 0 1 0.15 0.15 {}
