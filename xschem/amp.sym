v {xschem version=3.4.7 file_version=1.2
made from amp.sch by make symbols (xschem make_symbol)
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
B 5 117.5 -52.5 122.5 -47.5 {name=vdd dir=inout}
L 4 100 -50 120 -50 {}
T {vdd} 95 -56 0 1 0.2 0.2 {}
B 5 117.5 -32.5 122.5 -27.5 {name=vss dir=inout}
L 4 100 -30 120 -30 {}
T {vss} 95 -36 0 1 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vbp dir=in}
L 4 -120 -50 -100 -50 {}
T {vbp} -95 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vcmfb dir=in}
L 4 -120 -30 -100 -30 {}
T {vcmfb} -95 -36 0 0 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=sump dir=inout}
L 4 100 -10 120 -10 {}
T {sump} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=sumn dir=inout}
L 4 100 10 120 10 {}
T {sumn} 95 4 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=outp dir=out}
L 4 100 30 120 30 {}
T {outp} 95 24 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=outn dir=out}
L 4 100 50 120 50 {}
T {outn} 95 44 0 1 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=az1 dir=in}
L 4 -120 -10 -100 -10 {}
T {az1} -95 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=az1_b dir=in}
L 4 -120 10 -100 10 {}
T {az1_b} -95 4 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=az2 dir=in}
L 4 -120 30 -100 30 {}
T {az2} -95 24 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=hold dir=in}
L 4 -120 50 -100 50 {}
T {hold} -95 44 0 0 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} -40 80 0 0 0.2 0.2 {}
