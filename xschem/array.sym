v {xschem version=3.4.7 file_version=1.2
made from array.sch by make symbols (xschem make_symbol)
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -582 0 0 0.2 0.2 {}
P 4 5 130 -570 -130 -570 -130 570 130 570 130 -570 {}
B 5 147.5 -562.5 152.5 -557.5 {name=vdd dir=inout}
L 7 130 -560 150 -560 {}
T {vdd} 125 -564 0 1 0.2 0.2 {}
B 5 147.5 -542.5 152.5 -537.5 {name=vss dir=inout}
L 7 130 -540 150 -540 {}
T {vss} 125 -544 0 1 0.2 0.2 {}
B 5 -152.5 -562.5 -147.5 -557.5 {name=vref dir=in}
L 4 -150 -560 -130 -560 {}
T {vref} -125 -564 0 0 0.2 0.2 {}
B 5 -152.5 -542.5 -147.5 -537.5 {name=vin0 dir=in}
L 4 -150 -540 -130 -540 {}
T {vin0} -125 -544 0 0 0.2 0.2 {}
B 5 -152.5 -522.5 -147.5 -517.5 {name=vin1 dir=in}
L 4 -150 -520 -130 -520 {}
T {vin1} -125 -524 0 0 0.2 0.2 {}
B 5 -152.5 -502.5 -147.5 -497.5 {name=vin2 dir=in}
L 4 -150 -500 -130 -500 {}
T {vin2} -125 -504 0 0 0.2 0.2 {}
B 5 -152.5 -482.5 -147.5 -477.5 {name=vin3 dir=in}
L 4 -150 -480 -130 -480 {}
T {vin3} -125 -484 0 0 0.2 0.2 {}
B 5 -152.5 -462.5 -147.5 -457.5 {name=vin4 dir=in}
L 4 -150 -460 -130 -460 {}
T {vin4} -125 -464 0 0 0.2 0.2 {}
B 5 -152.5 -442.5 -147.5 -437.5 {name=vin5 dir=in}
L 4 -150 -440 -130 -440 {}
T {vin5} -125 -444 0 0 0.2 0.2 {}
B 5 -152.5 -422.5 -147.5 -417.5 {name=vin6 dir=in}
L 4 -150 -420 -130 -420 {}
T {vin6} -125 -424 0 0 0.2 0.2 {}
B 5 -152.5 -402.5 -147.5 -397.5 {name=vin7 dir=in}
L 4 -150 -400 -130 -400 {}
T {vin7} -125 -404 0 0 0.2 0.2 {}
B 5 -152.5 -382.5 -147.5 -377.5 {name=vin8 dir=in}
L 4 -150 -380 -130 -380 {}
T {vin8} -125 -384 0 0 0.2 0.2 {}
B 5 147.5 -522.5 152.5 -517.5 {name=sump dir=inout}
L 7 130 -520 150 -520 {}
T {sump} 125 -524 0 1 0.2 0.2 {}
B 5 147.5 -502.5 152.5 -497.5 {name=sumn dir=inout}
L 7 130 -500 150 -500 {}
T {sumn} 125 -504 0 1 0.2 0.2 {}
B 5 147.5 -482.5 152.5 -477.5 {name=outp dir=inout}
L 7 130 -480 150 -480 {}
T {outp} 125 -484 0 1 0.2 0.2 {}
B 5 147.5 -462.5 152.5 -457.5 {name=outn dir=inout}
L 7 130 -460 150 -460 {}
T {outn} 125 -464 0 1 0.2 0.2 {}
B 5 -152.5 -362.5 -147.5 -357.5 {name=vocm dir=in}
L 4 -150 -360 -130 -360 {}
T {vocm} -125 -364 0 0 0.2 0.2 {}
B 5 -152.5 -342.5 -147.5 -337.5 {name=pa0 dir=in}
L 4 -150 -340 -130 -340 {}
T {pa0} -125 -344 0 0 0.2 0.2 {}
B 5 -152.5 -322.5 -147.5 -317.5 {name=pa1 dir=in}
L 4 -150 -320 -130 -320 {}
T {pa1} -125 -324 0 0 0.2 0.2 {}
B 5 -152.5 -302.5 -147.5 -297.5 {name=pa2 dir=in}
L 4 -150 -300 -130 -300 {}
T {pa2} -125 -304 0 0 0.2 0.2 {}
B 5 -152.5 -282.5 -147.5 -277.5 {name=pa3 dir=in}
L 4 -150 -280 -130 -280 {}
T {pa3} -125 -284 0 0 0.2 0.2 {}
B 5 -152.5 -262.5 -147.5 -257.5 {name=pa4 dir=in}
L 4 -150 -260 -130 -260 {}
T {pa4} -125 -264 0 0 0.2 0.2 {}
B 5 -152.5 -242.5 -147.5 -237.5 {name=pa5 dir=in}
L 4 -150 -240 -130 -240 {}
T {pa5} -125 -244 0 0 0.2 0.2 {}
B 5 -152.5 -222.5 -147.5 -217.5 {name=pa6 dir=in}
L 4 -150 -220 -130 -220 {}
T {pa6} -125 -224 0 0 0.2 0.2 {}
B 5 -152.5 -202.5 -147.5 -197.5 {name=pa7 dir=in}
L 4 -150 -200 -130 -200 {}
T {pa7} -125 -204 0 0 0.2 0.2 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=pa8 dir=in}
L 4 -150 -180 -130 -180 {}
T {pa8} -125 -184 0 0 0.2 0.2 {}
B 5 -152.5 -162.5 -147.5 -157.5 {name=pa0_b dir=in}
L 4 -150 -160 -130 -160 {}
T {pa0_b} -125 -164 0 0 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=pa1_b dir=in}
L 4 -150 -140 -130 -140 {}
T {pa1_b} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=pa2_b dir=in}
L 4 -150 -120 -130 -120 {}
T {pa2_b} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=pa3_b dir=in}
L 4 -150 -100 -130 -100 {}
T {pa3_b} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=pa4_b dir=in}
L 4 -150 -80 -130 -80 {}
T {pa4_b} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=pa5_b dir=in}
L 4 -150 -60 -130 -60 {}
T {pa5_b} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=pa6_b dir=in}
L 4 -150 -40 -130 -40 {}
T {pa6_b} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=pa7_b dir=in}
L 4 -150 -20 -130 -20 {}
T {pa7_b} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=pa8_b dir=in}
L 4 -150 0 -130 0 {}
T {pa8_b} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=pb0 dir=in}
L 4 -150 20 -130 20 {}
T {pb0} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=pb1 dir=in}
L 4 -150 40 -130 40 {}
T {pb1} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=pb2 dir=in}
L 4 -150 60 -130 60 {}
T {pb2} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=pb3 dir=in}
L 4 -150 80 -130 80 {}
T {pb3} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=pb4 dir=in}
L 4 -150 100 -130 100 {}
T {pb4} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=pb5 dir=in}
L 4 -150 120 -130 120 {}
T {pb5} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=pb6 dir=in}
L 4 -150 140 -130 140 {}
T {pb6} -125 136 0 0 0.2 0.2 {}
B 5 -152.5 157.5 -147.5 162.5 {name=pb7 dir=in}
L 4 -150 160 -130 160 {}
T {pb7} -125 156 0 0 0.2 0.2 {}
B 5 -152.5 177.5 -147.5 182.5 {name=pb8 dir=in}
L 4 -150 180 -130 180 {}
T {pb8} -125 176 0 0 0.2 0.2 {}
B 5 -152.5 197.5 -147.5 202.5 {name=pb0_b dir=in}
L 4 -150 200 -130 200 {}
T {pb0_b} -125 196 0 0 0.2 0.2 {}
B 5 -152.5 217.5 -147.5 222.5 {name=pb1_b dir=in}
L 4 -150 220 -130 220 {}
T {pb1_b} -125 216 0 0 0.2 0.2 {}
B 5 -152.5 237.5 -147.5 242.5 {name=pb2_b dir=in}
L 4 -150 240 -130 240 {}
T {pb2_b} -125 236 0 0 0.2 0.2 {}
B 5 -152.5 257.5 -147.5 262.5 {name=pb3_b dir=in}
L 4 -150 260 -130 260 {}
T {pb3_b} -125 256 0 0 0.2 0.2 {}
B 5 -152.5 277.5 -147.5 282.5 {name=pb4_b dir=in}
L 4 -150 280 -130 280 {}
T {pb4_b} -125 276 0 0 0.2 0.2 {}
B 5 -152.5 297.5 -147.5 302.5 {name=pb5_b dir=in}
L 4 -150 300 -130 300 {}
T {pb5_b} -125 296 0 0 0.2 0.2 {}
B 5 -152.5 317.5 -147.5 322.5 {name=pb6_b dir=in}
L 4 -150 320 -130 320 {}
T {pb6_b} -125 316 0 0 0.2 0.2 {}
B 5 -152.5 337.5 -147.5 342.5 {name=pb7_b dir=in}
L 4 -150 340 -130 340 {}
T {pb7_b} -125 336 0 0 0.2 0.2 {}
B 5 -152.5 357.5 -147.5 362.5 {name=pb8_b dir=in}
L 4 -150 360 -130 360 {}
T {pb8_b} -125 356 0 0 0.2 0.2 {}
B 5 -152.5 377.5 -147.5 382.5 {name=ra dir=in}
L 4 -150 380 -130 380 {}
T {ra} -125 376 0 0 0.2 0.2 {}
B 5 -152.5 397.5 -147.5 402.5 {name=ra_b dir=in}
L 4 -150 400 -130 400 {}
T {ra_b} -125 396 0 0 0.2 0.2 {}
B 5 -152.5 417.5 -147.5 422.5 {name=rb dir=in}
L 4 -150 420 -130 420 {}
T {rb} -125 416 0 0 0.2 0.2 {}
B 5 -152.5 437.5 -147.5 442.5 {name=rb_b dir=in}
L 4 -150 440 -130 440 {}
T {rb_b} -125 436 0 0 0.2 0.2 {}
B 5 -152.5 457.5 -147.5 462.5 {name=sh dir=in}
L 4 -150 460 -130 460 {}
T {sh} -125 456 0 0 0.2 0.2 {}
B 5 -152.5 477.5 -147.5 482.5 {name=sh_b dir=in}
L 4 -150 480 -130 480 {}
T {sh_b} -125 476 0 0 0.2 0.2 {}
B 5 -152.5 497.5 -147.5 502.5 {name=bs dir=in}
L 4 -150 500 -130 500 {}
T {bs} -125 496 0 0 0.2 0.2 {}
B 5 -152.5 517.5 -147.5 522.5 {name=bt dir=in}
L 4 -150 520 -130 520 {}
T {bt} -125 516 0 0 0.2 0.2 {}
B 5 -152.5 537.5 -147.5 542.5 {name=az2 dir=in}
L 4 -150 540 -130 540 {}
T {az2} -125 536 0 0 0.2 0.2 {}
B 5 -152.5 557.5 -147.5 562.5 {name=az2_b dir=in}
L 4 -150 560 -130 560 {}
T {az2_b} -125 556 0 0 0.2 0.2 {}
