v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_sc: switched-capacitor network and phase generator} 80 -2560 0 0 0.6 0.6 {}
T {Switches: native nfet_03v3_nvt W 1.6 L 0.5 beside pfet_01v8_lvt W 1 L 0.35. At ss_cold an LVT NMOS with its source at 0.8 V
conducts only 30 to 110 kOhm um and the native device 2.2 kOhm um, so the NMOS is native and the LVT PMOS helps towards 1.05 V.
No switch terminal goes below 0.55 V, so the native device is off with its gate at 0 V.} 80 -2500 0 0 0.2 0.2 {}
T {Unit capacitor Cu = 250 fF (cap_mim_m3_1, W = L = 11.03 um), top plate (c0) on the summing node} 80 -2320 0 0 0.2 0.2 {}
T {positive half} 80 -2240 0 0 0.3 0.3 {}
T {negative half, mirrored} 80 2260 0 0 0.3 0.3 {}
T {Phase generator, drivers, S_or select and gain retiming: sky130_fd_sc_hd cells on vdd and vss} 2000 -1640 0 0 0.4 0.4 {}

C {iopin.sym} 80 -2380 0 1 {name=p1 lab=vdd}
N 80 -2380 1500 -2380 {lab=vdd}
C {iopin.sym} 80 2440 0 1 {name=p2 lab=vss}
N 80 2440 1500 2440 {lab=vss}

C {ipin.sym} 80 -1400 0 0 {name=p3 lab=inp}
C {ipin.sym} 80 1460 0 0 {name=p4 lab=inn}
C {ipin.sym} 80 30 0 0 {name=p5 lab=vcm}

N 80 -1400 160 -1400 {lab=inp}
N 160 -1400 270 -1400 {lab=inp}
N 160 -1400 160 -940 {lab=inp}
N 160 -940 270 -940 {lab=inp}
N 160 -940 160 -480 {lab=inp}
N 160 -480 270 -480 {lab=inp}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -1420 1 0 {name=Msainp_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1320 3 0 {name=Msainp_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 -1400 270 -1340 {lab=inp}
N 330 -1400 330 -1340 {lab=plate_ap}
C {lab_pin.sym} 300 -1400 3 0 {name=l1 lab=vss}
C {lab_pin.sym} 300 -1340 1 0 {name=l2 lab=vdd}
C {lab_pin.sym} 300 -1440 1 0 {name=l3 lab=trim_b}
C {lab_pin.sym} 300 -1300 3 0 {name=l4 lab=sel_a_b}
T {group A to input, 1.7 kOhm worst at ss_cold} 340 -1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -1200 1 0 {name=Msacmp_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1100 3 0 {name=Msacmp_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 -1180 270 -1120 {lab=vcm}
N 330 -1180 330 -1120 {lab=plate_ap}
C {lab_pin.sym} 300 -1180 3 0 {name=l5 lab=vss}
C {lab_pin.sym} 300 -1120 1 0 {name=l6 lab=vdd}
C {lab_pin.sym} 300 -1220 1 0 {name=l7 lab=sel_a_b}
C {lab_pin.sym} 300 -1080 3 0 {name=l8 lab=trim_b}
N 240 -1180 270 -1180 {lab=vcm}
C {lab_pin.sym} 240 -1180 0 0 {name=l9 lab=vcm}
T {group A to vcm} 340 -1230 0 0 0.15 0.15 {}
N 330 -1400 460 -1400 {lab=plate_ap}
N 460 -1400 570 -1400 {lab=plate_ap}
N 460 -1400 460 -1180 {lab=plate_ap}
N 330 -1180 400 -1180 {lab=plate_ap}
N 400 -1180 460 -1180 {lab=plate_ap}
C {lab_wire.sym} 510 -1400 0 0 {name=l10 lab=plate_ap}
C {capa.sym} 400 -1150 0 0 {name=Cwire_plate_ap value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 -1120 0 0 {name=l11 lab=vss}
T {estimated wire load} 410 -1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1400 1 0 {name=Cap model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
T {Cu 250 fF, group A} 560 -1460 0 0 0.15 0.15 {}
N 630 -1400 700 -1400 {lab=xp}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -960 1 0 {name=Msbinp_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -860 3 0 {name=Msbinp_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 -940 270 -880 {lab=inp}
N 330 -940 330 -880 {lab=plate_bp}
C {lab_pin.sym} 300 -940 3 0 {name=l12 lab=vss}
C {lab_pin.sym} 300 -880 1 0 {name=l13 lab=vdd}
C {lab_pin.sym} 300 -980 1 0 {name=l14 lab=sel_b}
C {lab_pin.sym} 300 -840 3 0 {name=l15 lab=sel_b_b}
T {group B to input} 340 -990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -740 1 0 {name=Msbcmp_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -640 3 0 {name=Msbcmp_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 -720 270 -660 {lab=vcm}
N 330 -720 330 -660 {lab=plate_bp}
C {lab_pin.sym} 300 -720 3 0 {name=l16 lab=vss}
C {lab_pin.sym} 300 -660 1 0 {name=l17 lab=vdd}
C {lab_pin.sym} 300 -760 1 0 {name=l18 lab=sel_b_b}
C {lab_pin.sym} 300 -620 3 0 {name=l19 lab=sel_b}
N 240 -720 270 -720 {lab=vcm}
C {lab_pin.sym} 240 -720 0 0 {name=l20 lab=vcm}
T {group B to vcm} 340 -770 0 0 0.15 0.15 {}
N 330 -940 460 -940 {lab=plate_bp}
N 460 -940 570 -940 {lab=plate_bp}
N 460 -940 460 -720 {lab=plate_bp}
N 330 -720 400 -720 {lab=plate_bp}
N 400 -720 460 -720 {lab=plate_bp}
C {lab_wire.sym} 510 -940 0 0 {name=l21 lab=plate_bp}
C {capa.sym} 400 -690 0 0 {name=Cwire_plate_bp value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 -660 0 0 {name=l22 lab=vss}
T {estimated wire load} 410 -650 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -940 1 0 {name=Cbp model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
T {Cu, group B} 560 -1000 0 0 0.15 0.15 {}
N 630 -940 700 -940 {lab=xp}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -500 1 0 {name=Mscinp_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 3 0 {name=Mscinp_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 -480 270 -420 {lab=inp}
N 330 -480 330 -420 {lab=plate_cp}
C {lab_pin.sym} 300 -480 3 0 {name=l23 lab=vss}
C {lab_pin.sym} 300 -420 1 0 {name=l24 lab=vdd}
C {lab_pin.sym} 300 -520 1 0 {name=l25 lab=sel_c}
C {lab_pin.sym} 300 -380 3 0 {name=l26 lab=sel_c_b}
T {group C to input, 0.85 ns with 2 Cu} 340 -530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -280 1 0 {name=Msccmp_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -180 3 0 {name=Msccmp_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 -260 270 -200 {lab=vcm}
N 330 -260 330 -200 {lab=plate_cp}
C {lab_pin.sym} 300 -260 3 0 {name=l27 lab=vss}
C {lab_pin.sym} 300 -200 1 0 {name=l28 lab=vdd}
C {lab_pin.sym} 300 -300 1 0 {name=l29 lab=sel_c_b}
C {lab_pin.sym} 300 -160 3 0 {name=l30 lab=sel_c}
N 240 -260 270 -260 {lab=vcm}
C {lab_pin.sym} 240 -260 0 0 {name=l31 lab=vcm}
T {group C to vcm} 340 -310 0 0 0.15 0.15 {}
N 330 -480 460 -480 {lab=plate_cp}
N 460 -480 520 -480 {lab=plate_cp}
N 520 -480 570 -480 {lab=plate_cp}
N 520 -480 520 -380 {lab=plate_cp}
N 520 -380 570 -380 {lab=plate_cp}
N 460 -480 460 -260 {lab=plate_cp}
N 330 -260 400 -260 {lab=plate_cp}
N 400 -260 460 -260 {lab=plate_cp}
C {lab_wire.sym} 490 -480 0 0 {name=l32 lab=plate_cp}
C {capa.sym} 400 -230 0 0 {name=Cwire_plate_cp value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 -200 0 0 {name=l33 lab=vss}
T {estimated wire load} 410 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -480 1 0 {name=Cc1p model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -380 1 0 {name=Cc2p model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
T {2 Cu, group C} 560 -540 0 0 0.15 0.15 {}
N 630 -480 700 -480 {lab=xp}
N 630 -380 700 -380 {lab=xp}

N 160 -1400 160 -2000 {lab=inp}
N 160 -2000 270 -2000 {lab=inp}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -2020 1 0 {name=Msdinp_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1920 3 0 {name=Msdinp_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 -2000 270 -1940 {lab=inp}
N 330 -2000 330 -1940 {lab=plate_dp}
C {lab_pin.sym} 300 -2000 3 0 {name=l201 lab=vss}
C {lab_pin.sym} 300 -1940 1 0 {name=l202 lab=vdd}
C {lab_pin.sym} 300 -2040 1 0 {name=l203 lab=sel_d}
C {lab_pin.sym} 300 -1900 3 0 {name=l204 lab=sel_d_b}
T {group D to input, 1.7 ns with 4 Cu} 340 -2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 -1800 1 0 {name=Msdcmp_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -1700 3 0 {name=Msdcmp_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 -1780 270 -1720 {lab=vcm}
N 330 -1780 330 -1720 {lab=plate_dp}
C {lab_pin.sym} 300 -1780 3 0 {name=l205 lab=vss}
C {lab_pin.sym} 300 -1720 1 0 {name=l206 lab=vdd}
C {lab_pin.sym} 300 -1820 1 0 {name=l207 lab=sel_d_b}
C {lab_pin.sym} 300 -1680 3 0 {name=l208 lab=sel_d}
N 240 -1780 270 -1780 {lab=vcm}
C {lab_pin.sym} 240 -1780 0 0 {name=l209 lab=vcm}
T {group D to vcm} 340 -1830 0 0 0.15 0.15 {}
N 330 -2000 460 -2000 {lab=plate_dp}
N 460 -2000 520 -2000 {lab=plate_dp}
N 520 -2000 570 -2000 {lab=plate_dp}
N 520 -2000 520 -1900 {lab=plate_dp}
N 520 -1900 520 -1800 {lab=plate_dp}
N 520 -1800 520 -1700 {lab=plate_dp}
N 520 -1900 570 -1900 {lab=plate_dp}
N 520 -1800 570 -1800 {lab=plate_dp}
N 520 -1700 570 -1700 {lab=plate_dp}
N 460 -2000 460 -1780 {lab=plate_dp}
N 330 -1780 400 -1780 {lab=plate_dp}
N 400 -1780 460 -1780 {lab=plate_dp}
C {lab_wire.sym} 490 -2000 0 0 {name=l210 lab=plate_dp}
C {capa.sym} 400 -1750 0 0 {name=Cwire_plate_dp value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 -1720 0 0 {name=l211 lab=vss}
T {estimated wire load} 410 -1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -2000 1 0 {name=Cd1p model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1900 1 0 {name=Cd2p model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1800 1 0 {name=Cd3p model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1700 1 0 {name=Cd4p model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
T {4 Cu, group D} 560 -2060 0 0 0.15 0.15 {}
N 630 -2000 660 -2000 {lab=sum_dp}
N 630 -1900 660 -1900 {lab=sum_dp}
N 630 -1800 660 -1800 {lab=sum_dp}
N 630 -1700 660 -1700 {lab=sum_dp}
N 660 -2000 660 -1900 {lab=sum_dp}
N 660 -1900 660 -1800 {lab=sum_dp}
N 660 -1800 660 -1700 {lab=sum_dp}
N 660 -1700 660 -1660 {lab=sum_dp}
N 660 -1660 860 -1660 {lab=sum_dp}
N 860 -1660 900 -1660 {lab=sum_dp}
C {lab_wire.sym} 760 -1660 0 0 {name=l212 lab=sum_dp}
C {capa.sym} 860 -1630 0 0 {name=Cwire_sum_dp value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 860 -1600 0 0 {name=l213 lab=vss}
N 700 -1400 700 -1540 {lab=xp}
N 700 -1540 770 -1540 {lab=xp}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 -1560 3 1 {name=Msdp L=0.5 W=4 nf=2 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 800 -1540 3 0 {name=l214 lab=vss}
C {lab_pin.sym} 800 -1580 1 0 {name=l215 lab=sel_d}
N 830 -1540 900 -1540 {lab=sum_dp}
N 900 -1660 900 -1540 {lab=sum_dp}
N 900 -1660 1110 -1660 {lab=sum_dp}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1140 -1680 3 1 {name=Msdvp L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1140 -1660 3 0 {name=l216 lab=vss}
C {lab_pin.sym} 1140 -1700 1 0 {name=l217 lab=sel_d_b}
N 1170 -1660 1210 -1660 {lab=vcm}
C {lab_pin.sym} 1210 -1660 0 1 {name=l218 lab=vcm}
T {S_D, native W 4 (2 fingers) L 0.5: 518 Ohm at 0.8 V and ss_cold, so Ron x 1 pF = 0.52 ns
(0.88 ns at ss, 85 C, 1.62 V). Closed only at gain 8. Open, it loads the summing node with
1.7 fF of junction and overlap at gains 1, 2 and 4; W 10 would have added 4.3 fF.} 940 -1570 0 0 0.15 0.15 {}
T {S_Dv holds group D's summing-side plates on vcm at gains 1, 2, 4 and in trim mode.
S_D and S_Dv change on the retimed decode only, while S1 holds xp on vcm.} 1260 -1720 0 0 0.15 0.15 {}

N 700 -1400 700 -940 {lab=xp}
N 700 -940 700 -720 {lab=xp}
N 700 -720 700 -660 {lab=xp}
N 700 -660 700 -480 {lab=xp}
N 700 -480 700 -380 {lab=xp}
N 700 -380 700 -320 {lab=xp}
N 700 -320 760 -320 {lab=xp}
C {iopin.sym} 760 -320 0 0 {name=p6 lab=xp}
C {capa.sym} 700 -290 0 0 {name=Cwire_xp value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 700 -260 0 0 {name=l34 lab=vss}
T {estimated wire load} 710 -250 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 -960 3 1 {name=Ms1p L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
N 700 -940 770 -940 {lab=xp}
N 830 -940 870 -940 {lab=vcm}
C {lab_pin.sym} 870 -940 0 1 {name=l35 lab=vcm}
C {lab_pin.sym} 800 -940 3 0 {name=l36 lab=vss}
C {lab_pin.sym} 800 -980 1 0 {name=l37 lab=p1e}
T {S1, 1.4 kOhm at 0.8 V and ss_cold. It only sees vcm, where a PMOS adds no
conductance but its LVT threshold mismatch would set the injection offset,
so S1 is the native device alone.} 890 -1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 -740 3 1 {name=Ms1dp L=0.5 W=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
N 700 -720 770 -720 {lab=xp}
N 830 -720 830 -660 {lab=xp}
N 830 -660 700 -660 {lab=xp}
C {lab_pin.sym} 800 -720 3 0 {name=l38 lab=vss}
C {lab_pin.sym} 800 -760 1 0 {name=l39 lab=dummy_gate}
T {S1 dummy, half size, driven one stage after S1
so that it takes its charge from xp once S1 is open} 890 -770 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -1400 3 0 {name=Cfp model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
T {Cf = Cu} 770 -1460 0 0 0.15 0.15 {}
N 700 -1400 770 -1400 {lab=xp}
N 830 -1400 860 -1400 {lab=fp}
N 860 -1400 900 -1400 {lab=fp}
N 900 -1400 970 -1400 {lab=fp}
N 900 -1400 900 -1180 {lab=fp}
N 900 -1180 970 -1180 {lab=fp}
C {lab_wire.sym} 900 -1290 0 0 {name=l40 lab=fp}
C {capa.sym} 860 -1370 0 0 {name=Cwire_fp value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 860 -1340 0 0 {name=l41 lab=vss}
T {estimated wire load} 780 -1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 -1420 3 1 {name=Msfop_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1320 1 1 {name=Msfop_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 970 -1400 970 -1340 {lab=fp}
N 1030 -1400 1030 -1340 {lab=outn}
C {lab_pin.sym} 1000 -1400 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 1000 -1340 1 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1000 -1440 1 0 {name=l44 lab=p2}
C {lab_pin.sym} 1000 -1300 3 0 {name=l45 lab=p2_b}
T {S_fo, crossed for negative feedback} 1040 -1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 -1200 3 1 {name=Msfrp_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1100 1 1 {name=Msfrp_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 970 -1180 970 -1120 {lab=fp}
N 1030 -1180 1030 -1120 {lab=vcm}
C {lab_pin.sym} 1000 -1180 3 0 {name=l46 lab=vss}
C {lab_pin.sym} 1000 -1120 1 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1000 -1220 1 0 {name=l48 lab=p1}
C {lab_pin.sym} 1000 -1080 3 0 {name=l49 lab=p1_b}
N 1030 -1180 1070 -1180 {lab=vcm}
C {lab_pin.sym} 1070 -1180 0 1 {name=l50 lab=vcm}
T {S_fr} 1040 -1230 0 0 0.15 0.15 {}

N 1030 -1400 1200 -1400 {lab=outn}
N 1200 -1400 1500 -1400 {lab=outn}
C {iopin.sym} 1500 -1400 0 0 {name=p7 lab=outn}
N 1200 -1400 1200 0 {lab=outn}
N 1200 0 1270 0 {lab=outn}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1300 -20 1 0 {name=Msor_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 80 3 0 {name=Msor_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1270 0 1270 60 {lab=outn}
N 1330 0 1330 60 {lab=outp}
C {lab_pin.sym} 1300 0 3 0 {name=l51 lab=vss}
C {lab_pin.sym} 1300 60 1 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1300 -40 1 0 {name=l53 lab=reset}
C {lab_pin.sym} 1300 100 3 0 {name=l54 lab=reset_b}
T {S_or, shorts the outputs in p1} 1340 -70 0 0 0.15 0.15 {}
N 1330 0 1400 0 {lab=outp}
N 1400 0 1400 1460 {lab=outp}
N 1400 1460 1500 1460 {lab=outp}
C {iopin.sym} 1500 1460 0 0 {name=p8 lab=outp}
N 1030 1460 1400 1460 {lab=outp}

N 160 1460 160 2060 {lab=inn}
N 160 2060 270 2060 {lab=inn}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 2040 1 0 {name=Msdinn_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2140 3 0 {name=Msdinn_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 2060 270 2120 {lab=inn}
N 330 2060 330 2120 {lab=plate_dn}
C {lab_pin.sym} 300 2060 3 0 {name=l219 lab=vss}
C {lab_pin.sym} 300 2120 1 0 {name=l220 lab=vdd}
C {lab_pin.sym} 300 2020 1 0 {name=l221 lab=sel_d}
C {lab_pin.sym} 300 2160 3 0 {name=l222 lab=sel_d_b}
T {group D to input} 340 2090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 1820 1 0 {name=Msdcmn_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1920 3 0 {name=Msdcmn_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 1840 270 1900 {lab=vcm}
N 330 1840 330 1900 {lab=plate_dn}
C {lab_pin.sym} 300 1840 3 0 {name=l223 lab=vss}
C {lab_pin.sym} 300 1900 1 0 {name=l224 lab=vdd}
C {lab_pin.sym} 300 1800 1 0 {name=l225 lab=sel_d_b}
C {lab_pin.sym} 300 1940 3 0 {name=l226 lab=sel_d}
N 240 1840 270 1840 {lab=vcm}
C {lab_pin.sym} 240 1840 0 0 {name=l227 lab=vcm}
T {group D to vcm} 340 1790 0 0 0.15 0.15 {}
N 330 2060 460 2060 {lab=plate_dn}
N 460 2060 520 2060 {lab=plate_dn}
N 520 2060 570 2060 {lab=plate_dn}
N 520 2060 520 1960 {lab=plate_dn}
N 520 1960 520 1860 {lab=plate_dn}
N 520 1860 520 1760 {lab=plate_dn}
N 520 1960 570 1960 {lab=plate_dn}
N 520 1860 570 1860 {lab=plate_dn}
N 520 1760 570 1760 {lab=plate_dn}
N 460 2060 460 1840 {lab=plate_dn}
N 330 1840 400 1840 {lab=plate_dn}
N 400 1840 460 1840 {lab=plate_dn}
C {lab_wire.sym} 490 2060 0 0 {name=l228 lab=plate_dn}
C {capa.sym} 400 1870 0 0 {name=Cwire_plate_dn value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 1900 0 0 {name=l229 lab=vss}
T {estimated wire load} 410 1910 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2060 1 0 {name=Cd1n model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1960 1 0 {name=Cd2n model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1860 1 0 {name=Cd3n model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1760 1 0 {name=Cd4n model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
T {4 Cu, group D} 560 2100 0 0 0.15 0.15 {}
N 630 2060 660 2060 {lab=sum_dn}
N 630 1960 660 1960 {lab=sum_dn}
N 630 1860 660 1860 {lab=sum_dn}
N 630 1760 660 1760 {lab=sum_dn}
N 660 1760 660 1860 {lab=sum_dn}
N 660 1860 660 1960 {lab=sum_dn}
N 660 1960 660 2060 {lab=sum_dn}
N 660 1760 660 1720 {lab=sum_dn}
N 660 1720 860 1720 {lab=sum_dn}
N 860 1720 900 1720 {lab=sum_dn}
C {lab_wire.sym} 760 1720 0 0 {name=l230 lab=sum_dn}
C {capa.sym} 860 1750 0 0 {name=Cwire_sum_dn value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 860 1780 0 0 {name=l231 lab=vss}
N 700 1460 700 1600 {lab=xn}
N 700 1600 770 1600 {lab=xn}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1580 3 1 {name=Msdn L=0.5 W=4 nf=2 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 800 1600 3 0 {name=l232 lab=vss}
C {lab_pin.sym} 800 1560 1 0 {name=l233 lab=sel_d}
N 830 1600 900 1600 {lab=sum_dn}
N 900 1600 900 1720 {lab=sum_dn}
N 900 1720 1110 1720 {lab=sum_dn}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1140 1700 3 1 {name=Msdvn L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1140 1720 3 0 {name=l234 lab=vss}
C {lab_pin.sym} 1140 1680 1 0 {name=l235 lab=sel_d_b}
N 1170 1720 1210 1720 {lab=vcm}
C {lab_pin.sym} 1210 1720 0 1 {name=l236 lab=vcm}
T {S_D} 840 1620 0 0 0.15 0.15 {}
T {S_Dv} 1180 1640 0 0 0.15 0.15 {}

N 700 1460 700 1000 {lab=xn}
N 700 1000 700 840 {lab=xn}
N 700 840 700 780 {lab=xn}
N 700 780 700 540 {lab=xn}
N 700 540 700 440 {lab=xn}
N 700 440 700 380 {lab=xn}
N 700 380 760 380 {lab=xn}
C {iopin.sym} 760 380 0 0 {name=p9 lab=xn}
C {capa.sym} 700 350 2 0 {name=Cwire_xn value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 700 320 0 0 {name=l55 lab=vss}
T {estimated wire load} 710 300 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 980 3 1 {name=Ms1n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
N 700 1000 770 1000 {lab=xn}
N 830 1000 870 1000 {lab=vcm}
C {lab_pin.sym} 870 1000 0 1 {name=l56 lab=vcm}
C {lab_pin.sym} 800 1000 3 0 {name=l57 lab=vss}
C {lab_pin.sym} 800 960 1 0 {name=l58 lab=p1e}
T {S1} 890 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 760 3 1 {name=Ms1dn L=0.5 W=0.8 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
N 700 780 770 780 {lab=xn}
N 830 780 830 840 {lab=xn}
N 830 840 700 840 {lab=xn}
C {lab_pin.sym} 800 780 3 0 {name=l59 lab=vss}
C {lab_pin.sym} 800 740 1 0 {name=l60 lab=dummy_gate}
T {S1 dummy, half size} 890 730 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1460 3 0 {name=Cfn model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
T {Cf = Cu} 770 1500 0 0 0.15 0.15 {}
N 700 1460 770 1460 {lab=xn}
N 830 1460 860 1460 {lab=fn}
N 860 1460 900 1460 {lab=fn}
N 900 1460 970 1460 {lab=fn}
N 900 1460 900 1240 {lab=fn}
N 900 1240 970 1240 {lab=fn}
C {lab_wire.sym} 900 1350 0 0 {name=l61 lab=fn}
C {capa.sym} 860 1430 2 0 {name=Cwire_fn value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 860 1400 0 0 {name=l62 lab=vss}
T {estimated wire load} 780 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 1440 3 1 {name=Msfon_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1540 1 1 {name=Msfon_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 970 1460 970 1520 {lab=fn}
N 1030 1460 1030 1520 {lab=outp}
C {lab_pin.sym} 1000 1460 3 0 {name=l63 lab=vss}
C {lab_pin.sym} 1000 1520 1 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1000 1420 1 0 {name=l65 lab=p2}
C {lab_pin.sym} 1000 1560 3 0 {name=l66 lab=p2_b}
T {S_fo, crossed for negative feedback} 1040 1580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 1220 3 1 {name=Msfrn_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1320 1 1 {name=Msfrn_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 970 1240 970 1300 {lab=fn}
N 1030 1240 1030 1300 {lab=vcm}
C {lab_pin.sym} 1000 1240 3 0 {name=l67 lab=vss}
C {lab_pin.sym} 1000 1300 1 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1000 1200 1 0 {name=l69 lab=p1}
C {lab_pin.sym} 1000 1340 3 0 {name=l70 lab=p1_b}
N 1030 1240 1070 1240 {lab=vcm}
C {lab_pin.sym} 1070 1240 0 1 {name=l71 lab=vcm}
T {S_fr} 1040 1190 0 0 0.15 0.15 {}

N 80 1460 160 1460 {lab=inn}
N 160 1460 270 1460 {lab=inn}
N 160 1460 160 1000 {lab=inn}
N 160 1000 270 1000 {lab=inn}
N 160 1000 160 540 {lab=inn}
N 160 540 270 540 {lab=inn}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 520 1 0 {name=Mscinn_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 620 3 0 {name=Mscinn_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 540 270 600 {lab=inn}
N 330 540 330 600 {lab=plate_cn}
C {lab_pin.sym} 300 540 3 0 {name=l72 lab=vss}
C {lab_pin.sym} 300 600 1 0 {name=l73 lab=vdd}
C {lab_pin.sym} 300 500 1 0 {name=l74 lab=sel_c}
C {lab_pin.sym} 300 640 3 0 {name=l75 lab=sel_c_b}
T {group C to input} 340 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 300 1 0 {name=Msccmn_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 3 0 {name=Msccmn_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 320 270 380 {lab=vcm}
N 330 320 330 380 {lab=plate_cn}
C {lab_pin.sym} 300 320 3 0 {name=l76 lab=vss}
C {lab_pin.sym} 300 380 1 0 {name=l77 lab=vdd}
C {lab_pin.sym} 300 280 1 0 {name=l78 lab=sel_c_b}
C {lab_pin.sym} 300 420 3 0 {name=l79 lab=sel_c}
N 240 320 270 320 {lab=vcm}
C {lab_pin.sym} 240 320 0 0 {name=l80 lab=vcm}
T {group C to vcm} 340 270 0 0 0.15 0.15 {}
N 330 540 460 540 {lab=plate_cn}
N 460 540 520 540 {lab=plate_cn}
N 520 540 570 540 {lab=plate_cn}
N 520 540 520 440 {lab=plate_cn}
N 520 440 570 440 {lab=plate_cn}
N 460 540 460 320 {lab=plate_cn}
N 330 320 400 320 {lab=plate_cn}
N 400 320 460 320 {lab=plate_cn}
C {lab_wire.sym} 490 540 0 0 {name=l81 lab=plate_cn}
C {capa.sym} 400 350 0 0 {name=Cwire_plate_cn value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 380 0 0 {name=l82 lab=vss}
T {estimated wire load} 410 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 540 1 0 {name=Cc1n model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 440 1 0 {name=Cc2n model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
T {2 Cu, group C} 560 580 0 0 0.15 0.15 {}
N 630 540 700 540 {lab=xn}
N 630 440 700 440 {lab=xn}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 980 1 0 {name=Msbinn_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1080 3 0 {name=Msbinn_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 1000 270 1060 {lab=inn}
N 330 1000 330 1060 {lab=plate_bn}
C {lab_pin.sym} 300 1000 3 0 {name=l83 lab=vss}
C {lab_pin.sym} 300 1060 1 0 {name=l84 lab=vdd}
C {lab_pin.sym} 300 960 1 0 {name=l85 lab=sel_b}
C {lab_pin.sym} 300 1100 3 0 {name=l86 lab=sel_b_b}
T {group B to input} 340 1030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 760 1 0 {name=Msbcmn_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 860 3 0 {name=Msbcmn_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 780 270 840 {lab=vcm}
N 330 780 330 840 {lab=plate_bn}
C {lab_pin.sym} 300 780 3 0 {name=l87 lab=vss}
C {lab_pin.sym} 300 840 1 0 {name=l88 lab=vdd}
C {lab_pin.sym} 300 740 1 0 {name=l89 lab=sel_b_b}
C {lab_pin.sym} 300 880 3 0 {name=l90 lab=sel_b}
N 240 780 270 780 {lab=vcm}
C {lab_pin.sym} 240 780 0 0 {name=l91 lab=vcm}
T {group B to vcm} 340 730 0 0 0.15 0.15 {}
N 330 1000 460 1000 {lab=plate_bn}
N 460 1000 570 1000 {lab=plate_bn}
N 460 1000 460 780 {lab=plate_bn}
N 330 780 400 780 {lab=plate_bn}
N 400 780 460 780 {lab=plate_bn}
C {lab_wire.sym} 510 1000 0 0 {name=l92 lab=plate_bn}
C {capa.sym} 400 810 0 0 {name=Cwire_plate_bn value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 840 0 0 {name=l93 lab=vss}
T {estimated wire load} 410 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 1 0 {name=Cbn model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
T {Cu, group B} 560 1040 0 0 0.15 0.15 {}
N 630 1000 700 1000 {lab=xn}

C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 1440 1 0 {name=Msainn_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1540 3 0 {name=Msainn_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 1460 270 1520 {lab=inn}
N 330 1460 330 1520 {lab=plate_an}
C {lab_pin.sym} 300 1460 3 0 {name=l94 lab=vss}
C {lab_pin.sym} 300 1520 1 0 {name=l95 lab=vdd}
C {lab_pin.sym} 300 1420 1 0 {name=l96 lab=trim_b}
C {lab_pin.sym} 300 1560 3 0 {name=l97 lab=sel_a_b}
T {group A to input} 340 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 1220 1 0 {name=Msacmn_n L=0.5 W=1.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1320 3 0 {name=Msacmn_p L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 270 1240 270 1300 {lab=vcm}
N 330 1240 330 1300 {lab=plate_an}
C {lab_pin.sym} 300 1240 3 0 {name=l98 lab=vss}
C {lab_pin.sym} 300 1300 1 0 {name=l99 lab=vdd}
C {lab_pin.sym} 300 1200 1 0 {name=l100 lab=sel_a_b}
C {lab_pin.sym} 300 1340 3 0 {name=l101 lab=trim_b}
N 240 1240 270 1240 {lab=vcm}
C {lab_pin.sym} 240 1240 0 0 {name=l102 lab=vcm}
T {group A to vcm} 340 1190 0 0 0.15 0.15 {}
N 330 1460 460 1460 {lab=plate_an}
N 460 1460 570 1460 {lab=plate_an}
N 460 1460 460 1240 {lab=plate_an}
N 330 1240 400 1240 {lab=plate_an}
N 400 1240 460 1240 {lab=plate_an}
C {lab_wire.sym} 510 1460 0 0 {name=l103 lab=plate_an}
C {capa.sym} 400 1270 0 0 {name=Cwire_plate_an value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 400 1300 0 0 {name=l104 lab=vss}
T {estimated wire load} 410 1310 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1460 1 0 {name=Can model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
T {Cu, group A} 560 1500 0 0 0.15 0.15 {}
N 630 1460 700 1460 {lab=xn}

T {clock gating: pd and trim_mode hold the gated clock low, which is the p1 state} 2000 -1520 0 0 0.2 0.2 {}
C {ipin.sym} 2000 -1400 0 0 {name=p10 lab=clk}
C {ipin.sym} 2000 -1220 0 0 {name=p11 lab=pd}
C {ipin.sym} 2000 -1180 0 0 {name=p12 lab=trim_mode}
N 2000 -1400 2060 -1400 {lab=clk}
C {sky130_stdcells/inv_1.sym} 2100 -1400 0 0 {name=xclkin VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2000 -1220 2040 -1220 {lab=pd}
N 2000 -1180 2040 -1180 {lab=trim_mode}
C {sky130_stdcells/nor2_1.sym} 2100 -1200 0 0 {name=xrun VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2160 -1200 2200 -1200 {lab=run}
C {lab_wire.sym} 2180 -1200 0 0 {name=l152 lab=run}
C {sky130_stdcells/inv_1.sym} 2240 -1200 0 0 {name=xhalt VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2280 -1200 2300 -1200 {lab=halt}
N 2300 -1200 2300 -1360 {lab=halt}
C {lab_wire.sym} 2300 -1280 0 0 {name=l153 lab=halt}
N 2300 -1360 2340 -1360 {lab=halt}
N 2140 -1400 2340 -1400 {lab=clk_b}
C {lab_wire.sym} 2240 -1400 0 0 {name=l151 lab=clk_b}
C {sky130_stdcells/nor2_1.sym} 2400 -1380 0 0 {name=xgate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2460 -1380 2500 -1380 {lab=clk_gated}
N 2500 -1380 2500 -1400 {lab=clk_gated}
N 2500 -1400 2640 -1400 {lab=clk_gated}
N 2500 -1380 2500 -860 {lab=clk_gated}
C {lab_wire.sym} 2500 -1000 0 0 {name=l154 lab=clk_gated}
N 2500 -860 2560 -860 {lab=clk_gated}
C {sky130_stdcells/inv_1.sym} 2600 -860 0 0 {name=xgateb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2640 -860 5180 -860 {lab=clk_gated_b}
C {lab_wire.sym} 2720 -860 0 0 {name=l105 lab=clk_gated_b}

T {non-overlapping phases: p1e falls at the clk rise, p1 follows after the p1e delay, p2 rises after the p1 delay;
p1e rises again after the p2 delay. Each delay is an inv_1 driving a poly resistor into a MIM capacitor, read by an inv_1:
the RC spreads 1.7 times over the corners against 3 times for a loaded delay cell, and the ramp is timed on its rising edge.} 2640 -1560 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2700 -1380 0 0 {name=xearly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2600 -1360 2640 -1360 {lab=p2_late}
C {lab_pin.sym} 2600 -1360 0 0 {name=l106 lab=p2_late}
N 2760 -1380 2800 -1380 {lab=p1e_x}
N 2800 -1380 2860 -1380 {lab=p1e_x}
N 2800 -1380 2800 -1240 {lab=p1e_x}
N 2800 -1240 2840 -1240 {lab=p1e_x}
N 2800 -1240 2800 -1100 {lab=p1e_x}
N 2800 -1100 3540 -1100 {lab=p1e_x}
C {lab_wire.sym} 3000 -1100 0 0 {name=l107 lab=p1e_x}
C {sky130_stdcells/inv_1.sym} 2880 -1240 0 0 {name=xdearly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {p1e lead: 47 kOhm into 88 fF, 4.1 ns at tt; sized for 2.3 ns at ff, 1.98 V, -40 C, res and cap low} 2860 -1300 0 0 0.15 0.15 {}
N 2920 -1240 2960 -1240 {lab=dearly_drive}
C {lab_wire.sym} 2940 -1240 0 0 {name=l_dearly_drive lab=dearly_drive}
C {sky130_fd_pr/res_high_po_0p35.sym} 2990 -1240 1 0 {name=Rdearly W=0.35 L=46 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2990 -1260 1 0 {name=l_rdearly lab=vss}
N 3020 -1240 3200 -1240 {lab=dearly_ramp}
C {lab_wire.sym} 3090 -1240 0 0 {name=l_dearly_ramp lab=dearly_ramp}
N 3160 -1240 3160 -1210 {lab=dearly_ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3160 -1180 0 0 {name=Cdearly model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3160 -1150 0 0 {name=l_cdearly lab=vss}
C {sky130_stdcells/inv_1.sym} 3240 -1240 0 0 {name=xdearly_sense VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 3280 -1240 3480 -1240 {lab=p1e_late}
N 3480 -1240 3480 -1140 {lab=p1e_late}
N 3480 -1140 3540 -1140 {lab=p1e_late}
C {lab_wire.sym} 3440 -1240 0 0 {name=l108 lab=p1e_late}
C {sky130_stdcells/nor2_1.sym} 3600 -1120 0 0 {name=xlate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 3660 -1120 3720 -1120 {lab=p1_x_b}
C {lab_wire.sym} 3690 -1120 0 0 {name=l156 lab=p1_x_b}
C {sky130_stdcells/inv_1.sym} 3760 -1120 0 0 {name=xp1x VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 3800 -1120 3840 -1120 {lab=p1_x}
N 3840 -1120 3920 -1120 {lab=p1_x}
N 3840 -1120 3840 -1180 {lab=p1_x}
C {lab_pin.sym} 3840 -1180 1 0 {name=l109 lab=p1_x}
N 3840 -1120 3840 -1000 {lab=p1_x}
N 3840 -1000 3880 -1000 {lab=p1_x}
C {sky130_stdcells/inv_1.sym} 3920 -1000 0 0 {name=xdp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {non-overlap, p1 fall to p2 rise: 53 kOhm into 88 fF, 4.6 ns at tt; sized for 2.3 ns at ff, 1.98 V, -40 C, res and cap low} 3900 -1050 0 0 0.15 0.15 {}
N 3960 -1000 4070 -1000 {lab=dp1_drive}
C {lab_wire.sym} 4000 -1000 0 0 {name=l_dp1_drive lab=dp1_drive}
C {sky130_fd_pr/res_high_po_0p35.sym} 4100 -1000 1 0 {name=Rdp1 W=0.35 L=52 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4100 -1020 1 0 {name=l_rdp1 lab=vss}
N 4130 -1000 4520 -1000 {lab=dp1_ramp}
C {lab_wire.sym} 4260 -1000 0 0 {name=l_dp1_ramp lab=dp1_ramp}
N 4440 -1000 4440 -990 {lab=dp1_ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4440 -960 0 0 {name=Cdp1 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4440 -930 0 0 {name=l_cdp1 lab=vss}
C {sky130_stdcells/inv_1.sym} 4560 -1000 0 0 {name=xdp1_sense VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 4600 -1000 5120 -1000 {lab=p1_late}
N 5120 -1000 5120 -900 {lab=p1_late}
N 5120 -900 5180 -900 {lab=p1_late}
C {lab_wire.sym} 5080 -1000 0 0 {name=l110 lab=p1_late}
C {sky130_stdcells/nor2_1.sym} 5240 -880 0 0 {name=xamp VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 5300 -880 5340 -880 {lab=p2_x}
N 5340 -880 5400 -880 {lab=p2_x}
N 5340 -880 5340 -760 {lab=p2_x}
C {lab_wire.sym} 5340 -820 0 0 {name=l157 lab=p2_x}
N 5340 -760 5300 -760 {lab=p2_x}
C {sky130_stdcells/inv_1.sym} 5260 -760 0 1 {name=xdp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {non-overlap, p2 fall to p1e rise: the same, 53 kOhm into 88 fF} 4760 -700 0 0 0.15 0.15 {}
N 5220 -760 5180 -760 {lab=dp2_drive}
C {lab_wire.sym} 5200 -760 0 0 {name=l_dp2_drive lab=dp2_drive}
C {sky130_fd_pr/res_high_po_0p35.sym} 5150 -760 1 0 {name=Rdp2 W=0.35 L=52 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5150 -780 1 0 {name=l_rdp2 lab=vss}
N 5120 -760 4640 -760 {lab=dp2_ramp}
C {lab_wire.sym} 4900 -760 0 0 {name=l_dp2_ramp lab=dp2_ramp}
N 4700 -760 4700 -750 {lab=dp2_ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 -720 0 0 {name=Cdp2 model=cap_mim_m3_1 W=6.5 L=6.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4700 -690 0 0 {name=l_cdp2 lab=vss}
C {sky130_stdcells/inv_1.sym} 4600 -760 0 1 {name=xdp2_sense VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 4560 -760 4100 -760 {lab=p2_late}
C {lab_pin.sym} 4100 -760 0 0 {name=l111 lab=p2_late}

T {drivers: inv_1 stages, S1 dummies one stage after S1} 2860 -1480 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2900 -1380 0 0 {name=xs1a VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2940 -1380 3000 -1380 {lab=s1_drive_b}
C {lab_wire.sym} 2970 -1380 0 0 {name=l155 lab=s1_drive_b}
C {sky130_stdcells/inv_1.sym} 3040 -1380 0 0 {name=xs1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 3080 -1380 3110 -1380 {lab=p1e}
N 3110 -1380 3150 -1380 {lab=p1e}
N 3150 -1380 3200 -1380 {lab=p1e}
N 3150 -1380 3150 -1440 {lab=p1e}
C {lab_pin.sym} 3150 -1440 1 0 {name=l112 lab=p1e}
C {capa.sym} 3110 -1350 0 0 {name=Cwire_p1e value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 3110 -1320 0 0 {name=l113 lab=vss}
C {sky130_stdcells/inv_1.sym} 3240 -1380 0 0 {name=xdum VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 3280 -1380 3310 -1380 {lab=dummy_gate}
N 3310 -1380 3360 -1380 {lab=dummy_gate}
C {lab_pin.sym} 3360 -1380 0 1 {name=l114 lab=dummy_gate}
C {capa.sym} 3310 -1350 0 0 {name=Cwire_dummy_gate value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 3310 -1320 0 0 {name=l115 lab=vss}
T {estimated wire loads} 3120 -1310 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 3960 -1120 0 0 {name=xfrb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 4000 -1120 4030 -1120 {lab=p1_b}
N 4030 -1120 4060 -1120 {lab=p1_b}
N 4030 -1120 4030 -1180 {lab=p1_b}
C {lab_pin.sym} 4030 -1180 1 0 {name=l116 lab=p1_b}
C {capa.sym} 4030 -1090 0 0 {name=Cwire_p1_b value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 4030 -1060 0 0 {name=l117 lab=vss}
C {sky130_stdcells/inv_1.sym} 4100 -1120 0 0 {name=xfr VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 4140 -1120 4170 -1120 {lab=p1}
N 4170 -1120 4220 -1120 {lab=p1}
C {lab_pin.sym} 4220 -1120 0 1 {name=l118 lab=p1}
C {capa.sym} 4170 -1090 0 0 {name=Cwire_p1 value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 4170 -1060 0 0 {name=l119 lab=vss}
T {estimated wire loads} 4240 -1090 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 5440 -880 0 0 {name=xfob VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 5480 -880 5510 -880 {lab=p2_b}
N 5510 -880 5540 -880 {lab=p2_b}
N 5510 -880 5510 -940 {lab=p2_b}
C {lab_pin.sym} 5510 -940 1 0 {name=l120 lab=p2_b}
C {capa.sym} 5510 -850 0 0 {name=Cwire_p2_b value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 5510 -820 0 0 {name=l121 lab=vss}
C {sky130_stdcells/inv_1.sym} 5580 -880 0 0 {name=xfo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 5620 -880 5650 -880 {lab=p2}
N 5650 -880 5700 -880 {lab=p2}
C {lab_pin.sym} 5700 -880 0 1 {name=l122 lab=p2}
C {capa.sym} 5650 -850 0 0 {name=Cwire_p2 value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 5650 -820 0 0 {name=l123 lab=vss}
T {estimated wire loads} 5520 -800 0 0 0.15 0.15 {}

T {S_or select: p1, or out_reset in trim mode unless pd is high} 2000 -700 0 0 0.2 0.2 {}
N 2000 -500 2060 -500 {lab=trim_mode}
C {lab_pin.sym} 2000 -500 0 0 {name=l124 lab=trim_mode}
C {sky130_stdcells/inv_1.sym} 2100 -500 0 0 {name=xtrimin VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2140 -500 2170 -500 {lab=trim_b}
N 2170 -500 2340 -500 {lab=trim_b}
N 2170 -500 2170 -560 {lab=trim_b}
C {lab_pin.sym} 2170 -560 1 0 {name=l125 lab=trim_b}
C {capa.sym} 2170 -470 0 0 {name=Cwire_trim_b value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 2170 -440 0 0 {name=l126 lab=vss}
T {estimated wire load} 2180 -430 0 0 0.15 0.15 {}
N 2280 -460 2340 -460 {lab=pd}
C {lab_pin.sym} 2280 -460 0 0 {name=l127 lab=pd}
C {sky130_stdcells/nor2_1.sym} 2400 -480 0 0 {name=xtact VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2460 -480 2500 -480 {lab=trim_active}
N 2500 -480 2640 -480 {lab=trim_active}
C {lab_wire.sym} 2570 -480 0 0 {name=l158 lab=trim_active}
N 2500 -480 2500 -380 {lab=trim_active}
N 2500 -380 2540 -380 {lab=trim_active}
C {sky130_stdcells/inv_1.sym} 2580 -380 0 0 {name=xtactb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2620 -380 2640 -380 {lab=trim_active_b}
C {lab_wire.sym} 2630 -380 0 0 {name=l159 lab=trim_active_b}
C {ipin.sym} 2000 -620 0 0 {name=p13 lab=out_reset}
N 2000 -620 2600 -620 {lab=out_reset}
N 2600 -620 2600 -520 {lab=out_reset}
N 2600 -520 2640 -520 {lab=out_reset}
C {sky130_stdcells/nand2_1.sym} 2700 -500 0 0 {name=xorext VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2620 -300 2620 -340 {lab=p1_x}
N 2620 -340 2640 -340 {lab=p1_x}
C {lab_pin.sym} 2620 -300 3 0 {name=l128 lab=p1_x}
C {sky130_stdcells/nand2_1.sym} 2700 -360 0 0 {name=xorphase VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2760 -500 2800 -500 {lab=reset_trim}
N 2800 -500 2800 -450 {lab=reset_trim}
C {lab_wire.sym} 2800 -470 0 0 {name=l160 lab=reset_trim}
N 2800 -450 2840 -450 {lab=reset_trim}
N 2760 -360 2800 -360 {lab=reset_phase}
N 2800 -360 2800 -410 {lab=reset_phase}
C {lab_wire.sym} 2800 -390 0 0 {name=l161 lab=reset_phase}
N 2800 -410 2840 -410 {lab=reset_phase}
C {sky130_stdcells/nand2_1.sym} 2900 -430 0 0 {name=xormux VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2960 -430 3020 -430 {lab=reset_x}
C {lab_wire.sym} 2990 -430 0 0 {name=l162 lab=reset_x}
C {sky130_stdcells/inv_1.sym} 3060 -430 0 0 {name=xorb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 3100 -430 3130 -430 {lab=reset_b}
N 3130 -430 3180 -430 {lab=reset_b}
N 3130 -430 3130 -490 {lab=reset_b}
C {lab_pin.sym} 3130 -490 1 0 {name=l129 lab=reset_b}
C {capa.sym} 3130 -400 0 0 {name=Cwire_reset_b value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 3130 -370 0 0 {name=l130 lab=vss}
C {sky130_stdcells/inv_1.sym} 3220 -430 0 0 {name=xor VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 3260 -430 3290 -430 {lab=reset}
N 3290 -430 3340 -430 {lab=reset}
C {lab_pin.sym} 3340 -430 0 1 {name=l131 lab=reset}
C {capa.sym} 3290 -400 0 0 {name=Cwire_reset value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 3290 -370 0 0 {name=l132 lab=vss}
T {estimated wire loads} 3140 -350 0 0 0.15 0.15 {}

T {gain register: two latches a bit, open in turn on p1e, so that g loads on its rise,
after S1 holds the summing nodes and the ADC has sampled; the slave opens one
inverter after the master closes. While pd or trim_mode is high both latches are
open and the register follows g, so the first sample after wake has the gain set
during power-down. Decode: 00 A, 01 A B, 10 A B C, 11 A B C D; trim mode puts
every group on vcm and opens S_D.} 1560 -540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -220 0 0 {name=l237 lab=pd}
N 1580 -220 1600 -220 {lab=pd}
C {lab_pin.sym} 1580 -180 0 0 {name=l238 lab=trim_mode}
N 1580 -180 1600 -180 {lab=trim_mode}
C {sky130_stdcells/nor2_1.sym} 1660 -200 0 0 {name=xretime VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1720 -200 1760 -200 {lab=retime}
C {lab_wire.sym} 1740 -200 0 0 {name=l239 lab=retime}
N 1760 -260 1760 -200 {lab=retime}
N 1760 -200 1760 -120 {lab=retime}
N 1760 -260 1800 -260 {lab=retime}
N 1760 -120 1800 -120 {lab=retime}
C {lab_pin.sym} 1580 -340 0 0 {name=l240 lab=p1e}
N 1580 -340 1620 -340 {lab=p1e}
C {sky130_stdcells/inv_1.sym} 1660 -340 0 0 {name=xp1eb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1700 -340 1720 -340 {lab=p1e_b}
C {lab_pin.sym} 1720 -340 0 1 {name=l241 lab=p1e_b}
C {lab_pin.sym} 1780 -300 0 0 {name=l242 lab=p1e}
N 1780 -300 1800 -300 {lab=p1e}
C {sky130_stdcells/nand2_1.sym} 1860 -280 0 0 {name=xmopen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1920 -280 1960 -280 {lab=master_open}
C {lab_pin.sym} 1960 -280 0 1 {name=l243 lab=master_open}
C {lab_pin.sym} 1780 -160 0 0 {name=l244 lab=p1e_b}
N 1780 -160 1800 -160 {lab=p1e_b}
C {sky130_stdcells/nand2_1.sym} 1860 -140 0 0 {name=xsopen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1920 -140 2080 -140 {lab=slave_open}
N 2080 -140 2080 20 {lab=slave_open}
N 2080 20 2080 160 {lab=slave_open}
C {lab_wire.sym} 2080 -60 3 0 {name=l245 lab=slave_open}
C {ipin.sym} 1700 0 0 0 {name=p14 lab=g1}
N 1700 0 1810 0 {lab=g1}
C {lab_pin.sym} 1790 20 0 0 {name=l246 lab=master_open}
N 1790 20 1810 20 {lab=master_open}
C {sky130_stdcells/dlxtp_1.sym} 1900 10 0 0 {name=xg1master VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1990 0 2110 0 {lab=g1_master}
C {lab_wire.sym} 2030 0 0 0 {name=l247 lab=g1_master}
N 2080 20 2110 20 {lab=slave_open}
C {sky130_stdcells/dlxtp_1.sym} 2200 10 0 0 {name=xg1slave VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {ipin.sym} 1700 140 0 0 {name=p15 lab=g0}
N 1700 140 1810 140 {lab=g0}
C {lab_pin.sym} 1790 160 0 0 {name=l249 lab=master_open}
N 1790 160 1810 160 {lab=master_open}
C {sky130_stdcells/dlxtp_1.sym} 1900 150 0 0 {name=xg0master VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 1990 140 2110 140 {lab=g0_master}
C {lab_wire.sym} 2030 140 0 0 {name=l250 lab=g0_master}
N 2080 160 2110 160 {lab=slave_open}
C {sky130_stdcells/dlxtp_1.sym} 2200 150 0 0 {name=xg0slave VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2290 0 2330 0 {lab=g1_q}
N 2330 0 2360 0 {lab=g1_q}
N 2330 0 2330 100 {lab=g1_q}
N 2330 100 2440 100 {lab=g1_q}
C {lab_wire.sym} 2390 100 0 0 {name=l135 lab=g1_q}
C {sky130_stdcells/inv_1.sym} 2400 0 0 0 {name=xg1qb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2440 0 2640 0 {lab=g1_q_b}
C {lab_wire.sym} 2540 0 0 0 {name=l136 lab=g1_q_b}
N 2290 140 2440 140 {lab=g0_q}
C {lab_wire.sym} 2390 140 0 0 {name=l137 lab=g0_q}
C {sky130_stdcells/nor2_1.sym} 2500 120 0 0 {name=xgany VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2600 40 2640 40 {lab=trim_mode}
C {lab_pin.sym} 2600 40 0 0 {name=l138 lab=trim_mode}
C {sky130_stdcells/nor2_1.sym} 2700 20 0 0 {name=xselc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2560 120 2600 120 {lab=gain_one}
N 2600 120 2600 180 {lab=gain_one}
C {lab_wire.sym} 2600 150 0 0 {name=l163 lab=gain_one}
N 2600 180 2640 180 {lab=gain_one}
N 2610 220 2640 220 {lab=trim_mode}
C {lab_pin.sym} 2610 220 0 0 {name=l139 lab=trim_mode}
C {sky130_stdcells/nor2_1.sym} 2700 200 0 0 {name=xselb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2760 20 2790 20 {lab=sel_c}
N 2790 20 2840 20 {lab=sel_c}
N 2790 20 2790 -40 {lab=sel_c}
C {lab_pin.sym} 2790 -40 1 0 {name=l140 lab=sel_c}
C {capa.sym} 2790 50 0 0 {name=Cwire_sel_c value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 2790 80 0 0 {name=l141 lab=vss}
C {sky130_stdcells/inv_1.sym} 2880 20 0 0 {name=xselcb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2920 20 2950 20 {lab=sel_c_b}
N 2950 20 3000 20 {lab=sel_c_b}
C {lab_pin.sym} 3000 20 0 1 {name=l142 lab=sel_c_b}
C {capa.sym} 2950 50 0 0 {name=Cwire_sel_c_b value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 2950 80 0 0 {name=l143 lab=vss}
N 2760 200 2790 200 {lab=sel_b}
N 2790 200 2840 200 {lab=sel_b}
N 2790 200 2790 150 {lab=sel_b}
C {lab_pin.sym} 2790 150 1 0 {name=l144 lab=sel_b}
C {capa.sym} 2790 230 0 0 {name=Cwire_sel_b value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 2790 260 0 0 {name=l145 lab=vss}
C {sky130_stdcells/inv_1.sym} 2880 200 0 0 {name=xselbb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2920 200 2950 200 {lab=sel_b_b}
N 2950 200 3000 200 {lab=sel_b_b}
C {lab_pin.sym} 3000 200 0 1 {name=l146 lab=sel_b_b}
C {capa.sym} 2950 230 0 0 {name=Cwire_sel_b_b value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 2950 260 0 0 {name=l147 lab=vss}
N 2800 340 2840 340 {lab=trim_b}
C {lab_pin.sym} 2800 340 0 0 {name=l148 lab=trim_b}
C {sky130_stdcells/inv_1.sym} 2880 340 0 0 {name=xselab VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2920 340 2950 340 {lab=sel_a_b}
N 2950 340 3000 340 {lab=sel_a_b}
C {lab_pin.sym} 3000 340 0 1 {name=l149 lab=sel_a_b}
C {capa.sym} 2950 370 0 0 {name=Cwire_sel_a_b value=8f m=1 lvs_ignore=open}
C {lab_pin.sym} 2950 400 0 0 {name=l150 lab=vss}
T {estimated wire loads} 3020 240 0 0 0.15 0.15 {}

C {lab_pin.sym} 2420 500 0 0 {name=l252 lab=g1_q}
N 2420 500 2440 500 {lab=g1_q}
C {lab_pin.sym} 2420 540 0 0 {name=l253 lab=g0_q}
N 2420 540 2440 540 {lab=g0_q}
C {sky130_stdcells/nand2_1.sym} 2500 520 0 0 {name=xgeight VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2560 520 2640 520 {lab=gain_eight_b}
C {lab_wire.sym} 2600 520 0 0 {name=l254 lab=gain_eight_b}
C {lab_pin.sym} 2610 560 0 0 {name=l255 lab=trim_mode}
N 2610 560 2640 560 {lab=trim_mode}
C {sky130_stdcells/nor2_1.sym} 2700 540 0 0 {name=xseld VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2760 540 2790 540 {lab=sel_d}
N 2790 540 2840 540 {lab=sel_d}
N 2790 540 2790 480 {lab=sel_d}
C {lab_pin.sym} 2790 480 1 0 {name=l256 lab=sel_d}
C {capa.sym} 2790 570 0 0 {name=Cwire_sel_d value=12f m=1 lvs_ignore=open}
C {lab_pin.sym} 2790 600 0 0 {name=l257 lab=vss}
C {sky130_stdcells/inv_1.sym} 2880 540 0 0 {name=xseldb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
N 2920 540 2950 540 {lab=sel_d_b}
N 2950 540 3000 540 {lab=sel_d_b}
C {lab_pin.sym} 3000 540 0 1 {name=l258 lab=sel_d_b}
C {capa.sym} 2950 570 0 0 {name=Cwire_sel_d_b value=12f m=1 lvs_ignore=open}
C {lab_pin.sym} 2950 600 0 0 {name=l259 lab=vss}
T {estimated wire loads, longer for group D's switches in both halves} 3020 580 0 0 0.15 0.15 {}
