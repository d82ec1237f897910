v {xschem version=3.4.7 file_version=1.2
made from array.sch by make symbols (xschem make_symbol)
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -392 0 0 0.2 0.2 {}
P 4 5 130 -380 -130 -380 -130 380 130 380 130 -380 {}
B 5 147.5 -372.5 152.5 -367.5 {name=vdd dir=inout}
L 7 130 -370 150 -370 {}
T {vdd} 125 -374 0 1 0.2 0.2 {}
B 5 147.5 -352.5 152.5 -347.5 {name=vss dir=inout}
L 7 130 -350 150 -350 {}
T {vss} 125 -354 0 1 0.2 0.2 {}
B 5 -152.5 -372.5 -147.5 -367.5 {name=vref dir=in}
L 4 -150 -370 -130 -370 {}
T {vref} -125 -374 0 0 0.2 0.2 {}
B 5 -152.5 -352.5 -147.5 -347.5 {name=vin0 dir=in}
L 4 -150 -350 -130 -350 {}
T {vin0} -125 -354 0 0 0.2 0.2 {}
B 5 -152.5 -332.5 -147.5 -327.5 {name=vin1 dir=in}
L 4 -150 -330 -130 -330 {}
T {vin1} -125 -334 0 0 0.2 0.2 {}
B 5 -152.5 -312.5 -147.5 -307.5 {name=vin2 dir=in}
L 4 -150 -310 -130 -310 {}
T {vin2} -125 -314 0 0 0.2 0.2 {}
B 5 -152.5 -292.5 -147.5 -287.5 {name=vin3 dir=in}
L 4 -150 -290 -130 -290 {}
T {vin3} -125 -294 0 0 0.2 0.2 {}
B 5 -152.5 -272.5 -147.5 -267.5 {name=vin4 dir=in}
L 4 -150 -270 -130 -270 {}
T {vin4} -125 -274 0 0 0.2 0.2 {}
B 5 -152.5 -252.5 -147.5 -247.5 {name=vin5 dir=in}
L 4 -150 -250 -130 -250 {}
T {vin5} -125 -254 0 0 0.2 0.2 {}
B 5 -152.5 -232.5 -147.5 -227.5 {name=vin6 dir=in}
L 4 -150 -230 -130 -230 {}
T {vin6} -125 -234 0 0 0.2 0.2 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=vin7 dir=in}
L 4 -150 -210 -130 -210 {}
T {vin7} -125 -214 0 0 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=vin8 dir=in}
L 4 -150 -190 -130 -190 {}
T {vin8} -125 -194 0 0 0.2 0.2 {}
B 5 147.5 -332.5 152.5 -327.5 {name=sump dir=inout}
L 7 130 -330 150 -330 {}
T {sump} 125 -334 0 1 0.2 0.2 {}
B 5 147.5 -312.5 152.5 -307.5 {name=sumn dir=inout}
L 7 130 -310 150 -310 {}
T {sumn} 125 -314 0 1 0.2 0.2 {}
B 5 147.5 -292.5 152.5 -287.5 {name=outp dir=inout}
L 7 130 -290 150 -290 {}
T {outp} 125 -294 0 1 0.2 0.2 {}
B 5 147.5 -272.5 152.5 -267.5 {name=outn dir=inout}
L 7 130 -270 150 -270 {}
T {outn} 125 -274 0 1 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=vocm dir=in}
L 4 -150 -170 -130 -170 {}
T {vocm} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=pa0 dir=in}
L 4 -150 -150 -130 -150 {}
T {pa0} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=pa1 dir=in}
L 4 -150 -130 -130 -130 {}
T {pa1} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=pa2 dir=in}
L 4 -150 -110 -130 -110 {}
T {pa2} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=pa3 dir=in}
L 4 -150 -90 -130 -90 {}
T {pa3} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=pa4 dir=in}
L 4 -150 -70 -130 -70 {}
T {pa4} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=pa5 dir=in}
L 4 -150 -50 -130 -50 {}
T {pa5} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=pa6 dir=in}
L 4 -150 -30 -130 -30 {}
T {pa6} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=pa7 dir=in}
L 4 -150 -10 -130 -10 {}
T {pa7} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=pa8 dir=in}
L 4 -150 10 -130 10 {}
T {pa8} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=pa0_b dir=in}
L 4 -150 30 -130 30 {}
T {pa0_b} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=pa1_b dir=in}
L 4 -150 50 -130 50 {}
T {pa1_b} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=pa2_b dir=in}
L 4 -150 70 -130 70 {}
T {pa2_b} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=pa3_b dir=in}
L 4 -150 90 -130 90 {}
T {pa3_b} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=pa4_b dir=in}
L 4 -150 110 -130 110 {}
T {pa4_b} -125 106 0 0 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=pa5_b dir=in}
L 4 -150 130 -130 130 {}
T {pa5_b} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=pa6_b dir=in}
L 4 -150 150 -130 150 {}
T {pa6_b} -125 146 0 0 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=pa7_b dir=in}
L 4 -150 170 -130 170 {}
T {pa7_b} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=pa8_b dir=in}
L 4 -150 190 -130 190 {}
T {pa8_b} -125 186 0 0 0.2 0.2 {}
B 5 -152.5 207.5 -147.5 212.5 {name=rb dir=in}
L 4 -150 210 -130 210 {}
T {rb} -125 206 0 0 0.2 0.2 {}
B 5 -152.5 227.5 -147.5 232.5 {name=rb_b dir=in}
L 4 -150 230 -130 230 {}
T {rb_b} -125 226 0 0 0.2 0.2 {}
B 5 -152.5 247.5 -147.5 252.5 {name=sh dir=in}
L 4 -150 250 -130 250 {}
T {sh} -125 246 0 0 0.2 0.2 {}
B 5 -152.5 267.5 -147.5 272.5 {name=sh_b dir=in}
L 4 -150 270 -130 270 {}
T {sh_b} -125 266 0 0 0.2 0.2 {}
B 5 -152.5 287.5 -147.5 292.5 {name=bs dir=in}
L 4 -150 290 -130 290 {}
T {bs} -125 286 0 0 0.2 0.2 {}
B 5 -152.5 307.5 -147.5 312.5 {name=bt dir=in}
L 4 -150 310 -130 310 {}
T {bt} -125 306 0 0 0.2 0.2 {}
B 5 -152.5 327.5 -147.5 332.5 {name=bx dir=in}
L 4 -150 330 -130 330 {}
T {bx} -125 326 0 0 0.2 0.2 {}
B 5 -152.5 347.5 -147.5 352.5 {name=az2 dir=in}
L 4 -150 350 -130 350 {}
T {az2} -125 346 0 0 0.2 0.2 {}
B 5 -152.5 367.5 -147.5 372.5 {name=az2_b dir=in}
L 4 -150 370 -130 370 {}
T {az2_b} -125 366 0 0 0.2 0.2 {}
