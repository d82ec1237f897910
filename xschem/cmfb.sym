v {xschem version=3.4.7 file_version=1.2
made from cmfb.sch by make symbols (xschem make_symbol)
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -122 0 0 0.2 0.2 {}
P 4 5 130 -110 -130 -110 -130 110 130 110 130 -110 {}
B 5 147.5 -102.5 152.5 -97.5 {name=vdd dir=inout}
L 7 130 -100 150 -100 {}
T {vdd} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vss dir=inout}
L 7 130 -80 150 -80 {}
T {vss} 125 -84 0 1 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=outp dir=in}
L 4 -150 -100 -130 -100 {}
T {outp} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=outn dir=in}
L 4 -150 -80 -130 -80 {}
T {outn} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=vocm dir=in}
L 4 -150 -60 -130 -60 {}
T {vocm} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vbf dir=in}
L 4 -150 -40 -130 -40 {}
T {vbf} -125 -44 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vcmfb dir=out}
L 4 130 -60 150 -60 {}
T {vcmfb} 125 -64 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=p1 dir=in}
L 4 -150 -20 -130 -20 {}
T {p1} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=p1_b dir=in}
L 4 -150 0 -130 0 {}
T {p1_b} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=p2 dir=in}
L 4 -150 20 -130 20 {}
T {p2} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=p2_b dir=in}
L 4 -150 40 -130 40 {}
T {p2_b} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=az2 dir=in}
L 4 -150 60 -130 60 {}
T {az2} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=az2_b dir=in}
L 4 -150 80 -130 80 {}
T {az2_b} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=hold dir=in}
L 4 -150 100 -130 100 {}
T {hold} -125 96 0 0 0.2 0.2 {}
