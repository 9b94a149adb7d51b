v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 -80 320 80 320 {}
L 4 -80 0 -80 320 {}
L 4 80 0 80 320 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -100 20 -80 20 {}
T {vdd} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 4 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=inp dir=in}
L 4 -100 60 -80 60 {}
T {inp} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=inn dir=in}
L 4 -100 80 -80 80 {}
T {inn} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vcm dir=in}
L 4 -100 100 -80 100 {}
T {vcm} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=clk dir=in}
L 4 -100 120 -80 120 {}
T {clk} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=pd dir=in}
L 4 -100 140 -80 140 {}
T {pd} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=g1 dir=in}
L 4 -100 160 -80 160 {}
T {g1} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=g0 dir=in}
L 4 -100 180 -80 180 {}
T {g0} -75 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=trim_mode dir=in}
L 4 -100 200 -80 200 {}
T {trim_mode} -75 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=out_reset dir=in}
L 4 -100 220 -80 220 {}
T {out_reset} -75 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=xp dir=inout}
L 4 -100 240 -80 240 {}
T {xp} -75 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=xn dir=inout}
L 4 -100 260 -80 260 {}
T {xn} -75 254 0 0 0.15 0.15 {}
B 5 -82.5 277.5 -77.5 282.5 {name=outp dir=inout}
L 4 -100 280 -80 280 {}
T {outp} -75 274 0 0 0.15 0.15 {}
B 5 -82.5 297.5 -77.5 302.5 {name=outn dir=inout}
L 4 -100 300 -80 300 {}
T {outn} -75 294 0 0 0.15 0.15 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 325 0 0 0.2 0.2 {}
