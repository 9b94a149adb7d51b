v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 200 100 200 {}
L 4 -100 -120 -100 200 {}
L 4 100 -120 100 200 {}
B 5 117.5 -102.5 122.5 -97.5 {name=vdd dir=inout}
L 4 100 -100 120 -100 {}
T {vdd} 95 -106 0 1 0.15 0.15 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 200 0 220 {}
T {vss} 6 195 3 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=outp dir=in}
L 4 -120 -40 -100 -40 {}
T {outp} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=outn dir=in}
L 4 -120 -80 -100 -80 {}
T {outn} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcm dir=in}
L 4 -120 0 -100 0 {}
T {vcm} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vbn dir=in}
L 4 -120 40 -100 40 {}
T {vbn} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vbpc dir=in}
L 4 -120 80 -100 80 {}
T {vbpc} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=pd dir=in}
L 4 -120 120 -100 120 {}
T {pd} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vcmfb dir=out}
L 4 -120 160 -100 160 {}
T {vcmfb} -95 154 0 0 0.15 0.15 {}
T {@symname} -50 60 0 0 0.25 0.25 {}
T {@name} -50 90 0 0 0.2 0.2 {}
