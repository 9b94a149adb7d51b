v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {pga_trimdac symbol, typed out by tools/gen_trimdac.tcl} -100 -260 0 0 0.15 0.15 {hide=true}
L 4 -100 -160 100 -160 {}
L 4 -100 200 100 200 {}
L 4 -100 -160 -100 200 {}
L 4 100 -160 100 200 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -180 0 -160 {}
T {vdd} -10 -155 0 0 0.15 0.15 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 200 0 220 {}
T {vss} 6 195 3 0 0.15 0.15 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vcm dir=in}
L 4 -120 -140 -100 -140 {}
T {vcm} -95 -146 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=pd dir=in}
L 4 -120 -100 -100 -100 {}
T {pd} -95 -106 0 0 0.15 0.15 {}
B 5 117.5 -142.5 122.5 -137.5 {name=fold_p dir=inout}
L 4 100 -140 120 -140 {}
T {fold_p} 95 -146 0 1 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=fold_n dir=inout}
L 4 100 -100 120 -100 {}
T {fold_n} 95 -106 0 1 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vbn dir=in}
L 4 -120 -60 -100 -60 {}
T {vbn} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=code4 dir=in}
L 4 -120 -20 -100 -20 {}
T {code4} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=code3 dir=in}
L 4 -120 20 -100 20 {}
T {code3} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=code2 dir=in}
L 4 -120 60 -100 60 {}
T {code2} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=code1 dir=in}
L 4 -120 100 -100 100 {}
T {code1} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=code0 dir=in}
L 4 -120 140 -100 140 {}
T {code0} -95 134 0 0 0.15 0.15 {}
B 5 -122.5 177.5 -117.5 182.5 {name=search dir=in}
L 4 -120 180 -100 180 {}
T {search} -95 174 0 0 0.15 0.15 {}
T {@symname} -50 60 0 0 0.25 0.25 {}
T {@name} -50 90 0 0 0.2 0.2 {}
