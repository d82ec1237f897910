v {xschem version=3.4.7 file_version=1.2
made from cmfb.sch by make symbols (xschem make_symbol)
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 117.5 -102.5 122.5 -97.5 {name=vdd dir=inout}
L 4 100 -100 120 -100 {}
T {vdd} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=vss dir=inout}
L 4 100 -80 120 -80 {}
T {vss} 95 -86 0 1 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=outp dir=in}
L 4 -120 -100 -100 -100 {}
T {outp} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=outn dir=in}
L 4 -120 -80 -100 -80 {}
T {outn} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vocm dir=in}
L 4 -120 -60 -100 -60 {}
T {vocm} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vbn dir=in}
L 4 -120 -40 -100 -40 {}
T {vbn} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vcmfb dir=out}
L 4 100 -60 120 -60 {}
T {vcmfb} 95 -66 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=p1 dir=in}
L 4 -120 -20 -100 -20 {}
T {p1} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=p1_b dir=in}
L 4 -120 0 -100 0 {}
T {p1_b} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=p2 dir=in}
L 4 -120 20 -100 20 {}
T {p2} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=p2_b dir=in}
L 4 -120 40 -100 40 {}
T {p2_b} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pre dir=in}
L 4 -120 60 -100 60 {}
T {pre} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pre_b dir=in}
L 4 -120 80 -100 80 {}
T {pre_b} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=hold dir=in}
L 4 -120 100 -100 100 {}
T {hold} -95 94 0 0 0.2 0.2 {}
T {@symname} -40 -150 0 0 0.3 0.3 {}
T {@name} -40 130 0 0 0.2 0.2 {}
