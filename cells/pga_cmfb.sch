v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_cmfb: split-pair common-mode feedback} -900 -600 0 0 0.5 0.5 {}
T {native, gate at 0.55 V still far above
threshold; 4 units halve the sense offset} -620 -150 0 0 0.2 0.2 {}
T {same as MA1} 620 -150 0 1 0.2 0.2 {}
T {native, reference
side, 4 units as
MA1} -345 -65 0 0 0.2 0.2 {}
T {same as MA2} 345 -65 0 1 0.2 0.2 {}
T {degeneration, stretches
the linear range past
0.3 V at ss_cold} -600 -15 0 0 0.2 0.2 {}
T {same as RA1} 600 -15 0 1 0.2 0.2 {}
T {degeneration} -120 -10 0 0 0.2 0.2 {}
T {same as RA2} 120 -10 0 1 0.2 0.2 {}
T {tail, 10 units} -470 200 0 0 0.2 0.2 {}
T {same as MTA} 470 200 0 1 0.2 0.2 {}
T {LVT diode keeps vcmfb near
0.79 V at ss_cold; L 1 as the
sources it mirrors into} -330 -485 0 0 0.2 0.2 {}
T {OTA's PMOS cascode unit,
10 of them at the diode's
current, so the diode's
drain sees the folding
node's voltage and the
mirror ratio holds} -330 -390 0 0 0.2 0.2 {}
T {about 100 fF, zero at 30 to
48 MHz, below the crossover
near 63 MHz with the ADC off;
at W 5 L 5 the zero sat above
that crossover} -890 -340 0 0 0.2 0.2 {}
T {matched to CFP, so the
difference cancels} 890 -330 0 1 0.2 0.2 {}
T {turns the
common-mode
sources off in
power-down} 110 -375 0 0 0.2 0.2 {}
T {pd inverter} 440 -445 0 0 0.2 0.2 {}
T {pd inverter} 440 -290 0 0 0.2 0.2 {}
N -900 -500 900 -500 {}
N -900 260 900 260 {}
N 0 -500 0 -450 {}
N 0 -390 0 -330 {}
N 0 -270 0 -220 {}
N -40 -420 -170 -420 {}
N -170 -420 -170 -220 {}
N -100 -300 -40 -300 {}
N 0 -420 100 -420 {}
N 0 -300 100 -300 {}
N 100 -300 100 -420 {}
N 100 -420 100 -500 {}
N -820 -220 -240 -220 {}
N -240 -220 -170 -220 {}
N -170 -220 0 -220 {}
N 0 -220 200 -220 {}
N 200 -220 240 -220 {}
N 240 -220 820 -220 {}
N 820 -220 900 -220 {}
N -820 -160 -820 -100 {}
N -900 -100 -820 -100 {}
N -820 -100 -760 -100 {}
N 820 -160 820 -100 {}
N 760 -100 820 -100 {}
N 820 -100 900 -100 {}
N -720 -130 -720 -500 {}
N -720 -70 -720 -30 {}
N -740 0 -780 0 {}
N -780 0 -780 260 {}
N -240 -130 -240 -220 {}
N -240 -70 -240 -30 {}
N -720 30 -720 80 {}
N -240 30 -240 80 {}
N -720 80 -480 80 {}
N -480 80 -240 80 {}
N -480 80 -480 130 {}
N -480 190 -480 260 {}
N -560 160 -520 160 {}
N -720 -100 -620 -100 {}
N -240 -100 -340 -100 {}
N -260 0 -360 0 {}
N -480 160 -360 160 {}
N -360 0 -360 160 {}
N -360 160 -360 260 {}
N -200 -100 0 -100 {}
N 0 -100 200 -100 {}
N 0 -100 0 200 {}
N 720 -130 720 -500 {}
N 720 -70 720 -30 {}
N 740 0 780 0 {}
N 780 0 780 260 {}
N 240 -130 240 -220 {}
N 240 -70 240 -30 {}
N 720 30 720 80 {}
N 240 30 240 80 {}
N 240 80 480 80 {}
N 480 80 720 80 {}
N 480 80 480 130 {}
N 480 190 480 260 {}
N 720 -100 620 -100 {}
N 240 -100 340 -100 {}
N 260 0 360 0 {}
N 480 160 360 160 {}
N 360 -270 360 -250 {}
N 360 -250 360 0 {}
N 360 0 360 160 {}
N 360 160 360 260 {}
N 360 -450 360 -500 {}
N 360 -390 360 -360 {}
N 360 -360 360 -330 {}
N 360 -360 250 -360 {}
N 250 -360 250 -420 {}
N 250 -420 240 -420 {}
N 400 -420 420 -420 {}
N 420 -420 420 -360 {}
N 420 -360 420 -300 {}
N 420 -300 400 -300 {}
N 420 -360 480 -360 {}
N 360 -420 280 -420 {}
N 280 -420 280 -500 {}
N 360 -300 270 -300 {}
N 270 -300 270 -250 {}
N 270 -250 360 -250 {}
N 200 -450 200 -500 {}
N 200 -390 200 -220 {}
N 200 -420 100 -420 {}
C {iopin.sym} -900 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 260 0 1 {name=p2 lab=vss}
C {ipin.sym} -900 -100 0 0 {name=p3 lab=outp}
C {ipin.sym} 900 -100 0 1 {name=p4 lab=outn}
C {ipin.sym} 0 200 3 0 {name=p5 lab=vcm}
C {ipin.sym} -560 160 0 0 {name=p6 lab=vbn}
C {ipin.sym} -100 -300 0 0 {name=p7 lab=vbpc}
C {ipin.sym} 480 -360 0 1 {name=p8 lab=pd}
C {opin.sym} 900 -220 0 0 {name=p9 lab=vcmfb}
C {lab_wire.sym} -720 -50 3 0 {name=l1 sig_type=std_logic lab=sa1}
C {lab_wire.sym} -240 -50 3 0 {name=l2 sig_type=std_logic lab=sa2}
C {lab_wire.sym} -600 80 0 0 {name=l3 sig_type=std_logic lab=taila}
C {lab_wire.sym} 720 -50 3 0 {name=l4 sig_type=std_logic lab=sb1}
C {lab_wire.sym} 240 -50 3 0 {name=l5 sig_type=std_logic lab=sb2}
C {lab_wire.sym} 600 80 0 0 {name=l6 sig_type=std_logic lab=tailb}
C {lab_wire.sym} 0 -360 0 0 {name=l7 sig_type=std_logic lab=diode_drain}
C {lab_wire.sym} 310 -360 0 0 {name=l8 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 520 160 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -620 -100 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -100 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -740 -100 0 0 {name=MA1 L=0.9 W=2 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -220 -100 0 1 {name=MA2 L=0.9 W=2 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} -720 0 0 0 {name=RA1 W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} -240 0 0 0 {name=RA2 W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -500 160 0 0 {name=MTA L=2 W=4 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 740 -100 0 1 {name=MB1 L=0.9 W=2 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 220 -100 0 0 {name=MB2 L=0.9 W=2 nf=1 mult=4 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 0 0 1 {name=RB1 W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 0 0 1 {name=RB2 W=0.35 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 1 {name=MTB L=2 W=4 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -420 0 0 {name=MD L=1 W=1 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -300 0 0 {name=MDC L=1 W=8 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -190 0 0 {name=CFP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -190 0 1 {name=CFN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 -420 0 1 {name=MPD L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 1 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -420 0 1 {name=MIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
