v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 -120 180 120 180 {}
L 4 -120 -180 -120 180 {}
L 4 120 -180 120 180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
L 4 0 -200 0 -180 {}
T {vdd} -10 -175 0 0 0.15 0.15 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
L 4 0 180 0 200 {}
T {vss} 6 175 3 0 0.15 0.15 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=xp dir=in}
L 4 -140 -160 -120 -160 {}
T {xp} -115 -166 0 0 0.15 0.15 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=xn dir=in}
L 4 -140 -120 -120 -120 {}
T {xn} -115 -126 0 0 0.15 0.15 {}
B 5 137.5 -42.5 142.5 -37.5 {name=outp dir=out}
L 4 120 -40 140 -40 {}
T {outp} 115 -46 0 1 0.15 0.15 {}
B 5 137.5 37.5 142.5 42.5 {name=outn dir=out}
L 4 120 40 140 40 {}
T {outn} 115 34 0 1 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=fold_p dir=inout}
L 4 -140 120 -120 120 {}
T {fold_p} -115 114 0 0 0.15 0.15 {}
B 5 -142.5 157.5 -137.5 162.5 {name=fold_n dir=inout}
L 4 -140 160 -120 160 {}
T {fold_n} -115 154 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=vbn dir=in}
L 4 -140 40 -120 40 {}
T {vbn} -115 34 0 0 0.15 0.15 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vbnc dir=in}
L 4 -140 0 -120 0 {}
T {vbnc} -115 -6 0 0 0.15 0.15 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vbp dir=in}
L 4 -140 -80 -120 -80 {}
T {vbp} -115 -86 0 0 0.15 0.15 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=vbpc dir=in}
L 4 -140 -40 -120 -40 {}
T {vbpc} -115 -46 0 0 0.15 0.15 {}
B 5 117.5 197.5 122.5 202.5 {name=vcmfb dir=in}
L 4 120 180 120 200 {}
T {vcmfb} 126 175 3 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=tail dir=inout}
L 4 -80 180 -80 200 {}
T {tail} -74 175 3 0 0.15 0.15 {}
B 5 37.5 197.5 42.5 202.5 {name=sinkp dir=inout}
L 4 40 180 40 200 {}
T {sinkp} 46 175 3 0 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=sinkn dir=inout}
L 4 80 180 80 200 {}
T {sinkn} 86 175 3 0 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.25 0.25 {}
T {@name} -60 0 0 0 0.2 0.2 {}
