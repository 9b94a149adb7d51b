v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_bias: beta-multiplier bias generator with start-up and power-down} -1480 -700 0 0 0.5 0.5 {}
T {long L to cut leakage in pd} -1480 -230 0 0 0.2 0.2 {}
T {long L to cut leakage} -1480 170 0 0 0.2 0.2 {}
T {weak pull-up} -1185 -530 0 0 0.2 0.2 {}
T {weak pull-up} -1185 -430 0 0 0.2 0.2 {}
T {weak pull-up} -1185 -330 0 0 0.2 0.2 {}
T {0.08 to 0.23 uA
once running} -1185 -245 0 0 0.2 0.2 {}
T {opens the chain in pd;
the chain stays on in pd,
so its charge lifts start
at once when pd falls} -1185 -40 0 0 0.2 0.2 {}
T {one NMOS unit, sinks far
more than the chain once
running} -1185 170 0 0 0.2 0.2 {}
T {lifts vbn out of the
zero-current state} -750 -320 0 0 0.2 0.2 {}
T {lifts vbnc, which M7
alone would slew} -510 -320 0 0 0.2 0.2 {}
T {pulls vbp down} -750 0 0 0 0.2 0.2 {}
T {pulls vbpc down, which
M9 alone would slew} -510 0 0 0 0.2 0.2 {}
T {start low
in pd} -270 170 0 0 0.2 0.2 {}
T {12 PMOS units, feeds
the vbn diode} -260 -540 0 0 0.2 0.2 {}
T {vbn diode, 12 NMOS
units at Iu} -260 -380 0 0 0.2 0.2 {}
T {vbp diode, 12 PMOS units at Iu} 320 -540 0 0 0.2 0.2 {}
T {K = 4, same unit as M5} 340 -345 0 0 0.2 0.2 {}
T {R1 to R7: 2.63 kOhm in all, Iu = 1.786 uA at tt; seven
instances in parallel instead of m=7, because ngspice
ignores m on the kit's res_high_po subcircuit} 300 115 0 0 0.2 0.2 {}
T {3 Iu, enough to settle
84 cascode gates} 950 -560 0 0 0.2 0.2 {}
T {core cascode unit at Iu,
body on vss like the core} 930 -320 0 0 0.2 0.2 {}
T {35 kOhm in all, sink Vds
= Vdsat + 90 to 115 mV} 920 -215 0 0 0.2 0.2 {}
T {same poly as R1, so
the drop tracks Iu} 920 -115 0 0 0.2 0.2 {}
T {3 Iu, still saturated by
38 mV with vbpc at 0.11 V
at ss_cold} 1215 -15 0 0 0.2 0.2 {}
T {core cascode unit at Iu,
body on vdd like the core} 1465 -285 0 0 0.2 0.2 {}
T {R10 to R12: 75 kOhm in all, so the
LVT folding sources keep Vsd = Vsdsat
+ 55 mV at ss, 1.62 V, 85 C, res low;
same poly as R1} 1660 -380 0 0 0.2 0.2 {}
T {vbp to vdd
in 20 ns} 1760 -597 0 0 0.2 0.2 {}
T {vbpc to vdd} 1960 -590 0 0 0.2 0.2 {}
T {vbn to vss
in 20 ns} 1760 200 0 0 0.2 0.2 {}
T {vbnc to vss} 1960 200 0 0 0.2 0.2 {}
N -1480 -600 2100 -600 {}
N -1480 300 2100 300 {}
N -1300 -600 -1300 -150 {}
N -1300 -90 -1300 -40 {}
N -1300 -40 -1300 90 {}
N -1300 150 -1300 300 {}
N -1340 -120 -1360 -120 {}
N -1360 -120 -1360 -40 {}
N -1360 -40 -1360 120 {}
N -1360 120 -1340 120 {}
N -1440 -40 -1360 -40 {}
N -1300 -120 -1200 -120 {}
N -1200 -120 -1200 -600 {}
N -1300 120 -1200 120 {}
N -1200 120 -1200 300 {}
N -1300 -40 -1260 -40 {}
N -1260 -40 -1240 -40 {}
N -1000 -600 -1000 -550 {}
N -1000 -490 -1000 -450 {}
N -1000 -390 -1000 -350 {}
N -1000 -290 -1000 -250 {}
N -1000 -190 -1000 -170 {}
N -1000 -170 -1000 -150 {}
N -1000 -90 -1000 -40 {}
N -1000 -40 -1000 10 {}
N -1000 70 -1000 300 {}
N -1000 -520 -900 -520 {}
N -1000 -420 -900 -420 {}
N -1000 -320 -900 -320 {}
N -1000 -220 -900 -220 {}
N -1000 -120 -900 -120 {}
N -900 -120 -900 -220 {}
N -900 -220 -900 -320 {}
N -900 -320 -900 -420 {}
N -900 -420 -900 -520 {}
N -900 -520 -900 -600 {}
N -1000 40 -900 40 {}
N -900 40 -900 300 {}
N -1040 -520 -1060 -520 {}
N -1040 -420 -1060 -420 {}
N -1040 -320 -1060 -320 {}
N -1040 -220 -1060 -220 {}
N -1060 -520 -1060 -420 {}
N -1060 -420 -1060 -320 {}
N -1060 -320 -1060 -220 {}
N -1060 -220 -1060 -200 {}
N -1000 -40 -820 -40 {}
N -820 -420 -820 -40 {}
N -820 -40 -820 120 {}
N -820 -420 -800 -420 {}
N -820 120 -800 120 {}
N -820 -40 -580 -40 {}
N -580 -420 -580 -40 {}
N -580 -40 -580 120 {}
N -580 -420 -560 -420 {}
N -580 120 -560 120 {}
N -580 -40 -380 -40 {}
N -380 -40 -280 -40 {}
N -280 -40 -280 90 {}
N -280 150 -280 300 {}
N -760 -450 -760 -600 {}
N -760 -390 -760 -350 {}
N -760 90 -760 50 {}
N -760 150 -760 300 {}
N -520 -450 -520 -600 {}
N -520 -390 -520 -350 {}
N -520 90 -520 50 {}
N -520 150 -520 300 {}
N -760 -420 -660 -420 {}
N -520 -420 -420 -420 {}
N -760 120 -660 120 {}
N -660 120 -660 300 {}
N -520 120 -420 120 {}
N -420 120 -420 300 {}
N -280 120 -180 120 {}
N -180 120 -180 300 {}
N 0 -600 0 -550 {}
N 200 -600 200 -550 {}
N 40 -520 100 -520 {}
N 100 -520 160 -520 {}
N 100 -520 100 -460 {}
N 100 -460 200 -460 {}
N 200 -490 200 -460 {}
N 200 -460 200 -390 {}
N 0 -490 0 -420 {}
N 0 -420 0 -390 {}
N 40 -360 100 -360 {}
N 100 -360 160 -360 {}
N 100 -360 100 -420 {}
N 100 -420 0 -420 {}
N 100 -360 100 100 {}
N 0 -330 0 300 {}
N 200 -330 200 180 {}
N 0 -520 -100 -520 {}
N -100 -520 -100 -600 {}
N 200 -520 300 -520 {}
N 300 -520 300 -600 {}
N 0 -360 -100 -360 {}
N -100 -360 -100 300 {}
N 200 -360 300 -360 {}
N 200 180 340 180 {}
N 340 180 480 180 {}
N 480 180 620 180 {}
N 620 180 760 180 {}
N 760 180 900 180 {}
N 900 180 1040 180 {}
N 200 180 200 210 {}
N 340 180 340 210 {}
N 480 180 480 210 {}
N 620 180 620 210 {}
N 760 180 760 210 {}
N 900 180 900 210 {}
N 1040 180 1040 210 {}
N 200 270 200 300 {}
N 340 270 340 300 {}
N 480 270 480 300 {}
N 620 270 620 300 {}
N 760 270 760 300 {}
N 900 270 900 300 {}
N 1040 270 1040 300 {}
N 180 240 180 300 {}
N 320 240 320 300 {}
N 460 240 460 300 {}
N 600 240 600 300 {}
N 740 240 740 300 {}
N 880 240 880 300 {}
N 1020 240 1020 300 {}
N 200 -460 700 -460 {}
N 700 -460 1120 -460 {}
N 1120 -460 1120 -520 {}
N 1120 -520 1160 -520 {}
N 1120 -460 1750 -460 {}
N 1750 -460 1800 -460 {}
N 100 100 1370 100 {}
N 1370 100 1370 -40 {}
N 1370 -40 1410 -40 {}
N 1370 100 1650 100 {}
N 1650 100 1750 100 {}
N 1750 100 1800 100 {}
N 1200 -600 1200 -550 {}
N 1200 -490 1200 -400 {}
N 1200 -400 1200 -370 {}
N 1200 -370 1200 -330 {}
N 1160 -300 1140 -300 {}
N 1140 -300 1140 -400 {}
N 1140 -400 1200 -400 {}
N 1200 -270 1200 -230 {}
N 1200 -170 1200 -130 {}
N 1200 -70 1200 -40 {}
N 1200 -40 1200 300 {}
N 1180 -200 1160 -200 {}
N 1160 -200 1160 -100 {}
N 1180 -100 1160 -100 {}
N 1160 -100 1160 -40 {}
N 1160 -40 1200 -40 {}
N 1200 -520 1300 -520 {}
N 1300 -520 1300 -600 {}
N 1200 -300 1300 -300 {}
N 1200 -370 1600 -370 {}
N 1600 -370 1600 -20 {}
N 1600 -20 1950 -20 {}
N 1950 -20 2050 -20 {}
N 2050 -20 2100 -20 {}
N 1450 -600 1450 -550 {}
N 1450 -490 1450 -450 {}
N 1450 -390 1450 -350 {}
N 1450 -290 1450 -230 {}
N 1410 -200 1390 -200 {}
N 1390 -200 1390 -140 {}
N 1390 -140 1450 -140 {}
N 1450 -170 1450 -140 {}
N 1450 -140 1450 -70 {}
N 1450 -10 1450 300 {}
N 1450 -200 1550 -200 {}
N 1450 -40 1550 -40 {}
N 1450 -140 1640 -140 {}
N 1640 -140 1640 -400 {}
N 1640 -400 1950 -400 {}
N 1950 -400 2050 -400 {}
N 2050 -400 2100 -400 {}
N 1750 -600 1750 -550 {}
N 1750 -490 1750 -460 {}
N 1750 -520 1850 -520 {}
N 1850 -520 1850 -600 {}
N 1950 -600 1950 -550 {}
N 1950 -490 1950 -400 {}
N 1950 -520 2050 -520 {}
N 2050 -520 2050 -600 {}
N 1750 130 1750 100 {}
N 1750 190 1750 300 {}
N 1750 160 1850 160 {}
N 1850 160 1850 300 {}
N 1950 130 1950 -20 {}
N 1950 190 1950 300 {}
N 1950 160 2050 160 {}
N 2050 160 2050 300 {}
C {iopin.sym} -1480 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1480 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -1440 -40 0 0 {name=p3 lab=pd}
C {opin.sym} 1800 100 0 0 {name=p4 lab=vbn}
C {opin.sym} 2100 -20 0 0 {name=p5 lab=vbnc}
C {opin.sym} 1800 -460 0 0 {name=p6 lab=vbp}
C {opin.sym} 2100 -400 0 0 {name=p7 lab=vbpc}
C {sky130_fd_pr/pfet_01v8.sym} -1320 -120 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1320 120 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 -520 0 1 {name=M3 L=1 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -520 0 0 {name=M4 L=1 W=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 -360 0 1 {name=M5 L=2 W=4 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -360 0 0 {name=M6 L=2 W=4 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 240 0 0 {name=R1 W=0.35 L=17.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 240 0 0 {name=R2 W=0.35 L=17.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 240 0 0 {name=R3 W=0.35 L=17.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 240 0 0 {name=R4 W=0.35 L=17.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 240 0 0 {name=R5 W=0.35 L=17.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 240 0 0 {name=R6 W=0.35 L=17.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 240 0 0 {name=R7 W=0.35 L=17.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -520 0 0 {name=M7 L=1 W=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -300 0 0 {name=M8 L=0.5 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -200 0 0 {name=R8 W=0.35 L=16.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -100 0 0 {name=R9 W=0.35 L=16.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1430 -40 0 0 {name=M9 L=2 W=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1430 -200 0 0 {name=M10 L=1 W=8 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 -520 0 0 {name=R10 W=0.35 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 -420 0 0 {name=R11 W=0.35 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1450 -320 0 0 {name=R12 W=0.35 L=24 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -220 0 0 {name=M11 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -320 0 0 {name=M12 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -420 0 0 {name=M13 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -520 0 0 {name=M14 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -120 0 0 {name=M15 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1020 40 0 0 {name=M16 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -780 -420 0 0 {name=M17 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -780 120 0 0 {name=M18 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -540 -420 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -540 120 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 120 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1730 160 0 0 {name=M22 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1930 160 0 0 {name=M23 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1730 -520 0 0 {name=M24 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1930 -520 0 0 {name=M25 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1240 -40 0 1 {name=l1 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} -1060 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1040 -120 0 0 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} -1040 40 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -760 -350 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -760 50 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -520 -350 0 1 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -520 50 0 1 {name=l10 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -660 -420 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -420 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 120 0 0 {name=l13 sig_type=std_logic lab=pd}
C {lab_pin.sym} 300 -360 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1430 -520 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1430 -420 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1430 -320 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1550 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1550 -40 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1710 -520 0 0 {name=l22 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1910 -520 0 0 {name=l23 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1710 160 0 0 {name=l24 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1910 160 0 0 {name=l25 sig_type=std_logic lab=pd}
C {lab_wire.sym} -1000 -470 0 1 {name=l27 sig_type=std_logic lab=start_pull3}
C {lab_wire.sym} -1000 -370 0 1 {name=l28 sig_type=std_logic lab=start_pull2}
C {lab_wire.sym} -1000 -270 0 1 {name=l29 sig_type=std_logic lab=start_pull1}
C {lab_wire.sym} -1000 -180 0 1 {name=l30 sig_type=std_logic lab=start_pull}
C {lab_wire.sym} -700 -40 0 0 {name=l31 sig_type=std_logic lab=start}
C {lab_wire.sym} 200 0 0 1 {name=l32 sig_type=std_logic lab=ref_source}
C {lab_wire.sym} 1200 -250 0 1 {name=l33 sig_type=std_logic lab=vbnc_foot}
C {lab_wire.sym} 1200 -150 0 1 {name=l34 sig_type=std_logic lab=vbnc_mid}
C {lab_wire.sym} 1450 -470 0 0 {name=l35 sig_type=std_logic lab=vbpc_mid1}
C {lab_wire.sym} 1450 -360 0 0 {name=l36 sig_type=std_logic lab=vbpc_mid2}
C {lab_wire.sym} 1450 -260 0 0 {name=l37 sig_type=std_logic lab=vbpc_head}
