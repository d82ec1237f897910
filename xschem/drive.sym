v {xschem version=3.4.7 file_version=1.2
made from drive.sch by make symbols (xschem make_symbol)
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -472 0 0 0.2 0.2 {}
P 4 5 130 -460 -130 -460 -130 460 130 460 130 -460 {}
B 5 147.5 -452.5 152.5 -447.5 {name=vdd dir=inout}
L 7 130 -450 150 -450 {}
T {vdd} 125 -454 0 1 0.2 0.2 {}
B 5 147.5 -432.5 152.5 -427.5 {name=vss dir=inout}
L 7 130 -430 150 -430 {}
T {vss} 125 -434 0 1 0.2 0.2 {}
B 5 147.5 -412.5 152.5 -407.5 {name=vdds dir=out}
L 4 130 -410 150 -410 {}
T {vdds} 125 -414 0 1 0.2 0.2 {}
B 5 -152.5 -452.5 -147.5 -447.5 {name=clk dir=in}
L 4 -150 -450 -130 -450 {}
T {clk} -125 -454 0 0 0.2 0.2 {}
B 5 -152.5 -432.5 -147.5 -427.5 {name=en dir=in}
L 4 -150 -430 -130 -430 {}
T {en} -125 -434 0 0 0.2 0.2 {}
B 5 147.5 -392.5 152.5 -387.5 {name=arm dir=out}
L 4 130 -390 150 -390 {}
T {arm} 125 -394 0 1 0.2 0.2 {}
B 5 -152.5 -412.5 -147.5 -407.5 {name=hold_b dir=in}
L 4 -150 -410 -130 -410 {}
T {hold_b} -125 -414 0 0 0.2 0.2 {}
B 5 -152.5 -392.5 -147.5 -387.5 {name=az dir=in}
L 4 -150 -390 -130 -390 {}
T {az} -125 -394 0 0 0.2 0.2 {}
B 5 -152.5 -372.5 -147.5 -367.5 {name=sel0 dir=in}
L 4 -150 -370 -130 -370 {}
T {sel0} -125 -374 0 0 0.2 0.2 {}
B 5 -152.5 -352.5 -147.5 -347.5 {name=sel1 dir=in}
L 4 -150 -350 -130 -350 {}
T {sel1} -125 -354 0 0 0.2 0.2 {}
B 5 -152.5 -332.5 -147.5 -327.5 {name=sel2 dir=in}
L 4 -150 -330 -130 -330 {}
T {sel2} -125 -334 0 0 0.2 0.2 {}
B 5 -152.5 -312.5 -147.5 -307.5 {name=sel3 dir=in}
L 4 -150 -310 -130 -310 {}
T {sel3} -125 -314 0 0 0.2 0.2 {}
B 5 -152.5 -292.5 -147.5 -287.5 {name=sel4 dir=in}
L 4 -150 -290 -130 -290 {}
T {sel4} -125 -294 0 0 0.2 0.2 {}
B 5 -152.5 -272.5 -147.5 -267.5 {name=sel5 dir=in}
L 4 -150 -270 -130 -270 {}
T {sel5} -125 -274 0 0 0.2 0.2 {}
B 5 -152.5 -252.5 -147.5 -247.5 {name=sel6 dir=in}
L 4 -150 -250 -130 -250 {}
T {sel6} -125 -254 0 0 0.2 0.2 {}
B 5 -152.5 -232.5 -147.5 -227.5 {name=sel7 dir=in}
L 4 -150 -230 -130 -230 {}
T {sel7} -125 -234 0 0 0.2 0.2 {}
B 5 -152.5 -212.5 -147.5 -207.5 {name=sel8 dir=in}
L 4 -150 -210 -130 -210 {}
T {sel8} -125 -214 0 0 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=take dir=in}
L 4 -150 -190 -130 -190 {}
T {take} -125 -194 0 0 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=xfer dir=in}
L 4 -150 -170 -130 -170 {}
T {xfer} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=xp_b dir=in}
L 4 -150 -150 -130 -150 {}
T {xp_b} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=xn_b dir=in}
L 4 -150 -130 -130 -130 {}
T {xn_b} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=samp dir=in}
L 4 -150 -110 -130 -110 {}
T {samp} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=strobe_b dir=in}
L 4 -150 -90 -130 -90 {}
T {strobe_b} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=clr_b dir=in}
L 4 -150 -70 -130 -70 {}
T {clr_b} -125 -74 0 0 0.2 0.2 {}
B 5 147.5 -372.5 152.5 -367.5 {name=ready dir=inout}
L 7 130 -370 150 -370 {}
T {ready} 125 -374 0 1 0.2 0.2 {}
B 5 147.5 -352.5 152.5 -347.5 {name=valid dir=inout}
L 7 130 -350 150 -350 {}
T {valid} 125 -354 0 1 0.2 0.2 {}
B 5 147.5 -332.5 152.5 -327.5 {name=err dir=inout}
L 7 130 -330 150 -330 {}
T {err} 125 -334 0 1 0.2 0.2 {}
B 5 147.5 -312.5 152.5 -307.5 {name=p1 dir=out}
L 4 130 -310 150 -310 {}
T {p1} 125 -314 0 1 0.2 0.2 {}
B 5 147.5 -292.5 152.5 -287.5 {name=p1_b dir=out}
L 4 130 -290 150 -290 {}
T {p1_b} 125 -294 0 1 0.2 0.2 {}
B 5 147.5 -272.5 152.5 -267.5 {name=p2 dir=out}
L 4 130 -270 150 -270 {}
T {p2} 125 -274 0 1 0.2 0.2 {}
B 5 147.5 -252.5 152.5 -247.5 {name=p2_b dir=out}
L 4 130 -250 150 -250 {}
T {p2_b} 125 -254 0 1 0.2 0.2 {}
B 5 147.5 -232.5 152.5 -227.5 {name=az1 dir=out}
L 4 130 -230 150 -230 {}
T {az1} 125 -234 0 1 0.2 0.2 {}
B 5 147.5 -212.5 152.5 -207.5 {name=az1_b dir=out}
L 4 130 -210 150 -210 {}
T {az1_b} 125 -214 0 1 0.2 0.2 {}
B 5 147.5 -192.5 152.5 -187.5 {name=az2 dir=out}
L 4 130 -190 150 -190 {}
T {az2} 125 -194 0 1 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=az2_b dir=out}
L 4 130 -170 150 -170 {}
T {az2_b} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=holdo dir=out}
L 4 130 -150 150 -150 {}
T {holdo} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=sampo dir=out}
L 4 130 -130 150 -130 {}
T {sampo} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=samp_b dir=out}
L 4 130 -110 150 -110 {}
T {samp_b} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=samd dir=out}
L 4 130 -90 150 -90 {}
T {samd} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=samd_b dir=out}
L 4 130 -70 150 -70 {}
T {samd_b} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=strb dir=out}
L 4 130 -50 150 -50 {}
T {strb} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=clro dir=out}
L 4 130 -30 150 -30 {}
T {clro} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=pa0 dir=out}
L 4 130 -10 150 -10 {}
T {pa0} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=pa1 dir=out}
L 4 130 10 150 10 {}
T {pa1} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=pa2 dir=out}
L 4 130 30 150 30 {}
T {pa2} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=pa3 dir=out}
L 4 130 50 150 50 {}
T {pa3} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=pa4 dir=out}
L 4 130 70 150 70 {}
T {pa4} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=pa5 dir=out}
L 4 130 90 150 90 {}
T {pa5} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=pa6 dir=out}
L 4 130 110 150 110 {}
T {pa6} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=pa7 dir=out}
L 4 130 130 150 130 {}
T {pa7} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=pa8 dir=out}
L 4 130 150 150 150 {}
T {pa8} 125 146 0 1 0.2 0.2 {}
B 5 147.5 167.5 152.5 172.5 {name=pa0_b dir=out}
L 4 130 170 150 170 {}
T {pa0_b} 125 166 0 1 0.2 0.2 {}
B 5 147.5 187.5 152.5 192.5 {name=pa1_b dir=out}
L 4 130 190 150 190 {}
T {pa1_b} 125 186 0 1 0.2 0.2 {}
B 5 147.5 207.5 152.5 212.5 {name=pa2_b dir=out}
L 4 130 210 150 210 {}
T {pa2_b} 125 206 0 1 0.2 0.2 {}
B 5 147.5 227.5 152.5 232.5 {name=pa3_b dir=out}
L 4 130 230 150 230 {}
T {pa3_b} 125 226 0 1 0.2 0.2 {}
B 5 147.5 247.5 152.5 252.5 {name=pa4_b dir=out}
L 4 130 250 150 250 {}
T {pa4_b} 125 246 0 1 0.2 0.2 {}
B 5 147.5 267.5 152.5 272.5 {name=pa5_b dir=out}
L 4 130 270 150 270 {}
T {pa5_b} 125 266 0 1 0.2 0.2 {}
B 5 147.5 287.5 152.5 292.5 {name=pa6_b dir=out}
L 4 130 290 150 290 {}
T {pa6_b} 125 286 0 1 0.2 0.2 {}
B 5 147.5 307.5 152.5 312.5 {name=pa7_b dir=out}
L 4 130 310 150 310 {}
T {pa7_b} 125 306 0 1 0.2 0.2 {}
B 5 147.5 327.5 152.5 332.5 {name=pa8_b dir=out}
L 4 130 330 150 330 {}
T {pa8_b} 125 326 0 1 0.2 0.2 {}
B 5 147.5 347.5 152.5 352.5 {name=rb dir=out}
L 4 130 350 150 350 {}
T {rb} 125 346 0 1 0.2 0.2 {}
B 5 147.5 367.5 152.5 372.5 {name=rb_b dir=out}
L 4 130 370 150 370 {}
T {rb_b} 125 366 0 1 0.2 0.2 {}
B 5 147.5 387.5 152.5 392.5 {name=sh dir=out}
L 4 130 390 150 390 {}
T {sh} 125 386 0 1 0.2 0.2 {}
B 5 147.5 407.5 152.5 412.5 {name=sh_b dir=out}
L 4 130 410 150 410 {}
T {sh_b} 125 406 0 1 0.2 0.2 {}
B 5 147.5 427.5 152.5 432.5 {name=bt dir=out}
L 4 130 430 150 430 {}
T {bt} 125 426 0 1 0.2 0.2 {}
B 5 147.5 447.5 152.5 452.5 {name=bx dir=out}
L 4 130 450 150 450 {}
T {bx} 125 446 0 1 0.2 0.2 {}
