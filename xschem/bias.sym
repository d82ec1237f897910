v {xschem version=3.4.8RC file_version=1.2
made from bias.sch by make symbols (xschem make_symbol)
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 60 100 60 {}
L 4 -100 -20 -100 60 {}
L 4 100 -20 100 60 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 110 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=in sim_pinnumber=3}
L 4 -120 40 -100 40 {}
T {en} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vbp dir=out sim_pinnumber=4}
L 4 100 0 120 0 {}
T {vbp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vbn dir=out sim_pinnumber=5}
L 4 100 20 120 20 {}
T {vbn} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vocm dir=out sim_pinnumber=6}
L 4 100 40 120 40 {}
T {vocm} 95 34 0 1 0.2 0.2 {}
