v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 7 0 -160 0 -140 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 7 0 140 0 160 {}
T {vss} 5 125 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inp dir=in}
L 7 -120 -80 -100 -80 {}
T {inp} -95 -87 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inn dir=in}
L 7 -120 -40 -100 -40 {}
T {inn} -95 -47 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=outp dir=out}
L 7 100 -80 120 -80 {}
T {outp} 95 -87 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=outn dir=out}
L 7 100 -40 120 -40 {}
T {outn} 95 -47 0 1 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibias dir=inout}
L 7 -120 0 -100 0 {}
T {ibias} -95 -7 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vcm dir=in}
L 7 -120 40 -100 40 {}
T {vcm} -95 33 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vcmfb dir=inout}
L 7 100 0 120 0 {}
T {vcmfb} 95 -7 0 1 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=phi1 dir=in}
L 7 -120 80 -100 80 {}
T {phi1} -95 73 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=phi1b dir=in}
L 7 -120 120 -100 120 {}
T {phi1b} -95 113 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=phi2 dir=in}
L 7 100 80 120 80 {}
T {phi2} 95 73 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=phi2b dir=in}
L 7 100 120 120 120 {}
T {phi2b} 95 113 0 1 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 105 -165 0 0 0.2 0.2 {}
