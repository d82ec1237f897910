v {xschem version=3.4.8RC file_version=1.2
made from comparator.sch by make symbols (xschem make_symbol)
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
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 110 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout sim_pinnumber=1}
L 4 -120 0 -100 0 {}
T {vdd} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout sim_pinnumber=2}
L 4 -120 20 -100 20 {}
T {vss} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=outp dir=in sim_pinnumber=3}
L 4 -120 40 -100 40 {}
T {outp} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=outn dir=in sim_pinnumber=4}
L 4 -120 60 -100 60 {}
T {outn} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vth dir=in sim_pinnumber=5}
L 4 -120 80 -100 80 {}
T {vth} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vref dir=in sim_pinnumber=6}
L 4 -120 100 -100 100 {}
T {vref} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vocm dir=in sim_pinnumber=7}
L 4 -120 120 -100 120 {}
T {vocm} -95 114 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=samp dir=in sim_pinnumber=8}
L 4 100 0 120 0 {}
T {samp} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=samp_b dir=in sim_pinnumber=9}
L 4 100 20 120 20 {}
T {samp_b} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=samd dir=in sim_pinnumber=10}
L 4 100 40 120 40 {}
T {samd} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=samd_b dir=in sim_pinnumber=11}
L 4 100 60 120 60 {}
T {samd_b} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=strb dir=in sim_pinnumber=12}
L 4 100 80 120 80 {}
T {strb} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=clr dir=in sim_pinnumber=13}
L 4 100 100 120 100 {}
T {clr} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=pass dir=out sim_pinnumber=14}
L 4 100 120 120 120 {}
T {pass} 95 114 0 1 0.2 0.2 {}
