v {xschem version=3.4.7 file_version=1.2
made from amp.sch by make symbols (xschem make_symbol)
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -31.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 70 130 70 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vdd dir=inout}
L 7 130 -60 150 -60 {}
T {vdd} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vss dir=inout}
L 7 130 -40 150 -40 {}
T {vss} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=vbp dir=in}
L 4 -150 -60 -130 -60 {}
T {vbp} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vcmfb dir=in}
L 4 -150 -40 -130 -40 {}
T {vcmfb} -125 -44 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=sump dir=inout}
L 7 130 -20 150 -20 {}
T {sump} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=sumn dir=inout}
L 7 130 0 150 0 {}
T {sumn} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=outp dir=out}
L 4 130 20 150 20 {}
T {outp} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=outn dir=out}
L 4 130 40 150 40 {}
T {outn} 125 36 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=az1 dir=in}
L 4 -150 -20 -130 -20 {}
T {az1} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=az1_b dir=in}
L 4 -150 0 -130 0 {}
T {az1_b} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=az2 dir=in}
L 4 -150 20 -130 20 {}
T {az2} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=hold dir=in}
L 4 -150 40 -130 40 {}
T {hold} -125 36 0 0 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vbf dir=out}
L 4 130 60 150 60 {}
T {vbf} 125 56 0 1 0.2 0.2 {}
