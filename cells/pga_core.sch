v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_core: OTA with common-mode feedback and trim DAC} -760 -440 0 0 0.5 0.5 {}
T {The core has no estimated wire loads. Its
parasitics come from the extraction of its layout.} 320 -260 0 0 0.2 0.2 {}
T {folded-cascode OTA} -80 -240 0 0 0.2 0.2 {}
T {5-bit trim DAC at the
folding nodes} -600 520 0 0 0.2 0.2 {}
T {split-pair common-mode
feedback} 420 580 0 0 0.2 0.2 {}
N -800 -320 940 -320 {}
N -800 620 940 620 {}
N 0 -320 0 -200 {}
N 0 200 0 620 {}
N -500 -320 -500 80 {}
N -500 480 -500 620 {}
N 520 240 900 240 {}
N 900 240 900 -320 {}
N 400 560 400 620 {}
N 140 -40 200 -40 {}
N 200 -40 800 -40 {}
N 140 40 240 40 {}
N 240 40 800 40 {}
N 200 -40 200 300 {}
N 200 300 280 300 {}
N 240 40 240 260 {}
N 240 260 280 260 {}
N 280 500 120 500 {}
N 120 500 120 200 {}
N -380 120 -140 120 {}
N -380 160 -140 160 {}
N -300 -160 -140 -160 {}
N -300 -120 -140 -120 {}
N -300 -80 -140 -80 {}
N -300 -40 -140 -40 {}
N -300 0 -140 0 {}
N -300 40 -140 40 {}
N -700 120 -620 120 {}
N -700 160 -620 160 {}
N -640 200 -620 200 {}
N -700 240 -620 240 {}
N -700 280 -620 280 {}
N -700 320 -620 320 {}
N -700 360 -620 360 {}
N -700 400 -620 400 {}
N -700 440 -620 440 {}
N 260 340 280 340 {}
N 260 380 280 380 {}
N 260 420 280 420 {}
N 260 460 280 460 {}
N -80 200 -80 240 {}
N 40 200 40 240 {}
N 80 200 80 240 {}
C {iopin.sym} -800 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} -800 620 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=xp}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=xn}
C {opin.sym} 800 -40 0 0 {name=p5 lab=outp}
C {opin.sym} 800 40 0 0 {name=p6 lab=outn}
C {ipin.sym} -700 120 0 0 {name=p7 lab=vcm}
C {ipin.sym} -700 160 0 0 {name=p8 lab=pd}
C {ipin.sym} -300 40 0 0 {name=p9 lab=vbn}
C {ipin.sym} -300 0 0 0 {name=p10 lab=vbnc}
C {ipin.sym} -300 -80 0 0 {name=p11 lab=vbp}
C {ipin.sym} -300 -40 0 0 {name=p12 lab=vbpc}
C {ipin.sym} -700 240 0 0 {name=p13 lab=code4}
C {ipin.sym} -700 280 0 0 {name=p14 lab=code3}
C {ipin.sym} -700 320 0 0 {name=p15 lab=code2}
C {ipin.sym} -700 360 0 0 {name=p16 lab=code1}
C {ipin.sym} -700 400 0 0 {name=p17 lab=code0}
C {ipin.sym} -700 440 0 0 {name=p18 lab=search}
C {pga_ota.sym} 0 0 0 0 {name=XOTA}
C {pga_cmfb.sym} 400 340 0 0 {name=XCMFB}
C {pga_trimdac.sym} -500 260 0 0 {name=XDAC}
C {lab_pin.sym} -640 200 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 340 0 0 {name=l2 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 260 380 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 420 0 0 {name=l4 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 260 460 0 0 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} -80 240 3 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 240 3 0 {name=l7 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 80 240 3 0 {name=l8 sig_type=std_logic lab=sinkn}
C {lab_wire.sym} 200 500 0 0 {name=l9 sig_type=std_logic lab=vcmfb}
C {lab_wire.sym} -260 120 0 0 {name=l10 sig_type=std_logic lab=fold_p}
C {lab_wire.sym} -260 160 0 0 {name=l11 sig_type=std_logic lab=fold_n}
