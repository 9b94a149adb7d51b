v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_ota: folded-cascode OTA} -700 -580 0 0 0.5 0.5 {}
T {fixed folding source, 24 units
centre the output common mode
at tt} -440 -430 0 0 0.2 0.2 {}
T {same as MFN} 440 -430 0 1 0.2 0.2 {}
T {common-mode part, 5.5
times the CMFB diode;
L 1 trades matching
against the vcmfb pole} -140 -360 0 0 0.2 0.2 {}
T {same as MCMN} 140 -360 0 1 0.2 0.2 {}
T {PMOS cascode I0, W 8 for a
low Vdsat, so that it keeps
its gain at the top of the
swing at 1.62 V} -440 -270 0 0 0.2 0.2 {}
T {same as MCPN} 440 -270 0 1 0.2 0.2 {}
T {NMOS cascode I0} -440 -110 0 0 0.2 0.2 {}
T {same as MCNN} 440 -110 0 1 0.2 0.2 {}
T {sink I0, 42 unit devices} -440 50 0 0 0.2 0.2 {}
T {same as MSN} 440 50 0 1 0.2 0.2 {}
T {input pair, 42 unit
fingers, gm/Id near
20 at I0/2} -440 -50 0 0 0.2 0.2 {}
T {the trim cells repeat
this finger} 440 -50 0 1 0.2 0.2 {}
T {tail I0, 42 unit
tails, Vdsat under
0.12 V at ss_cold} -165 95 0 0 0.2 0.2 {}
N -700 -480 700 -480 {}
N -700 160 700 160 {}
N -560 -480 -560 -430 {}
N -150 -480 -150 -430 {}
N 150 -480 150 -430 {}
N 560 -480 560 -430 {}
N -700 -400 -600 -400 {}
N -700 -240 -600 -240 {}
N -700 -80 -600 -80 {}
N -700 80 -600 80 {}
N -130 -400 0 -400 {}
N 0 -400 130 -400 {}
N 0 -440 0 -400 {}
N -560 -370 -560 -320 {}
N -150 -370 -150 -320 {}
N -700 -320 -560 -320 {}
N -560 -320 -280 -320 {}
N -280 -320 -150 -320 {}
N -280 -320 -280 -110 {}
N -560 -320 -560 -270 {}
N -560 -210 -560 -160 {}
N -560 -160 -560 -110 {}
N -700 -160 -560 -160 {}
N -560 -50 -560 0 {}
N -560 0 -560 50 {}
N -700 0 -560 0 {}
N -560 110 -560 160 {}
N 560 -370 560 -320 {}
N 150 -370 150 -320 {}
N 560 -320 700 -320 {}
N 280 -320 560 -320 {}
N 150 -320 280 -320 {}
N 280 -320 280 -110 {}
N 560 -320 560 -270 {}
N 560 -210 560 -160 {}
N 560 -160 560 -110 {}
N 560 -160 700 -160 {}
N 560 -50 560 0 {}
N 560 0 560 50 {}
N 560 0 700 0 {}
N 560 110 560 160 {}
N -360 -80 -320 -80 {}
N 320 -80 360 -80 {}
N -280 -50 -280 0 {}
N -280 0 0 0 {}
N 0 0 280 0 {}
N 280 0 280 -50 {}
N 0 0 0 50 {}
N 0 -30 0 0 {}
N 0 110 0 160 {}
N -560 -400 -460 -400 {}
N -460 -400 -460 -480 {}
N -560 -240 -460 -240 {}
N -460 -240 -460 -400 {}
N -560 -80 -460 -80 {}
N -460 -80 -460 80 {}
N -560 80 -460 80 {}
N -460 80 -460 160 {}
N 560 -400 460 -400 {}
N 460 -400 460 -480 {}
N 560 -240 460 -240 {}
N 460 -240 460 -400 {}
N 560 -80 460 -80 {}
N 460 -80 460 80 {}
N 560 80 460 80 {}
N 460 80 460 160 {}
N -150 -400 -250 -400 {}
N -250 -400 -250 -480 {}
N 150 -400 250 -400 {}
N 250 -400 250 -480 {}
N -280 -80 -180 -80 {}
N -180 -80 -180 160 {}
N 280 -80 180 -80 {}
N 180 -80 180 160 {}
N 0 80 100 80 {}
N 100 80 100 160 {}
C {iopin.sym} -700 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 160 0 1 {name=p2 lab=vss}
C {ipin.sym} -360 -80 0 0 {name=p3 lab=xp}
C {ipin.sym} 360 -80 0 1 {name=p4 lab=xn}
C {opin.sym} 700 -160 0 0 {name=p5 lab=outp}
C {opin.sym} -700 -160 0 1 {name=p6 lab=outn}
C {iopin.sym} 700 -320 0 0 {name=p7 lab=fold_p}
C {iopin.sym} -700 -320 0 1 {name=p8 lab=fold_n}
C {ipin.sym} -700 80 0 0 {name=p9 lab=vbn}
C {ipin.sym} -700 -80 0 0 {name=p10 lab=vbnc}
C {ipin.sym} -700 -400 0 0 {name=p11 lab=vbp}
C {ipin.sym} -700 -240 0 0 {name=p12 lab=vbpc}
C {ipin.sym} 0 -440 1 0 {name=p13 lab=vcmfb}
C {iopin.sym} 0 -30 3 0 {name=p14 lab=tail}
C {iopin.sym} 700 0 0 0 {name=p15 lab=sinkp}
C {iopin.sym} -700 0 0 1 {name=p16 lab=sinkn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -80 0 0 {name=M1 L=0.5 W=1.26 nf=1 mult=42 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -80 0 1 {name=M2 L=0.5 W=1.26 nf=1 mult=42 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 80 0 0 {name=MT L=2 W=4 nf=1 mult=42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 80 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 580 -400 0 1 {name=MFP L=1 W=1 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -400 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} -580 -400 0 0 {name=MFN L=1 W=1 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 130 -400 0 0 {name=MCMP L=1 W=1 nf=1 mult=55 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -130 -400 0 1 {name=MCMN L=1 W=1 nf=1 mult=55 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 -240 0 1 {name=MCPP L=1 W=8 nf=1 mult=42 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -240 0 1 {name=l3 sig_type=std_logic lab=vbpc}
C {sky130_fd_pr/pfet_01v8.sym} -580 -240 0 0 {name=MCPN L=1 W=8 nf=1 mult=42 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -80 0 1 {name=MCNP L=0.5 W=2 nf=1 mult=42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -80 0 1 {name=l4 sig_type=std_logic lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} -580 -80 0 0 {name=MCNN L=0.5 W=2 nf=1 mult=42 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 80 0 1 {name=MSP L=2 W=4 nf=1 mult=42 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 80 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} -580 80 0 0 {name=MSN L=2 W=4 nf=1 mult=42 model=nfet_01v8 spiceprefix=X}
