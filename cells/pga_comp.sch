v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_comp: StrongARM trim comparator} -1820 -720 0 0 0.5 0.5 {}
T {Every logic PMOS has L = 0.25 um. At L = 0.15 um an off pfet_01v8
leaks about 44 nA per um of width at ff_hot, which alone breaks the
power-down limit.} -1820 -630 0 0 0.2 0.2 {}
T {The latch gates must not hang on sense_p and sense_n directly. A NAND
input loads its node more when its stack conducts, so the held state
biased every new decision toward itself; the buffers load both nodes
the same in either state.} 840 -630 0 0 0.2 0.2 {}
T {clock
inverter} -1690 -395 0 0 0.2 0.2 {}
T {clock
inverter} -1690 -55 0 0 0.2 0.2 {}
T {nand, clkb} -1450 -395 0 0 0.2 0.2 {}
T {nand, clkb} -1450 -45 0 0 0.2 0.2 {}
T {nand, en} -1210 -400 0 0 0.2 0.2 {}
T {nand, en} -1210 -200 0 0 0.2 0.2 {}
T {strobe driver,
sub-ns rise onto
the tail and resets} -970 -395 0 0 0.2 0.2 {}
T {strobe driver,
pulls the tail
gate off} -970 -80 0 0 0.2 0.2 {}
T {inner reset,
clears memory} -590 -395 0 0 0.2 0.2 {}
T {output reset} -350 -400 0 0 0.2 0.2 {}
T {0.01 of its offset
reaches the input} -135 -405 0 1 0.2 0.2 {}
T {0.12 of its offset reaches the input} -420 -215 0 0 0.2 0.2 {}
T {LVT for drive at 0.6 V and
ss_cold, WL = 4.5 um2 for
the offset} -440 -60 0 0 0.2 0.2 {}
T {tail switch, off in reset,
so no static path} -160 50 0 0 0.2 0.2 {}
T {inner reset,
clears memory} 590 -395 0 1 0.2 0.2 {}
T {output reset} 350 -400 0 1 0.2 0.2 {}
T {0.01 of its offset
reaches the input} 135 -405 0 0 0.2 0.2 {}
T {0.12 of its offset reaches the input} 420 -215 0 1 0.2 0.2 {}
T {same as Minp} 440 -60 0 1 0.2 0.2 {}
T {same load on
sense_p in
either state} 910 -395 0 0 0.2 0.2 {}
T {same load on
sense_p} 910 -55 0 0 0.2 0.2 {}
T {active-low
set} 1150 -395 0 0 0.2 0.2 {}
T {active-low
set} 1150 -55 0 0 0.2 0.2 {}
T {set} 1390 -400 0 0 0.2 0.2 {}
T {set when
inp wins} 1390 -290 0 0 0.2 0.2 {}
T {feedback} 1610 -400 0 1 0.2 0.2 {}
T {feedback} 1610 -45 0 1 0.2 0.2 {}
T {feedback} 1870 -400 0 0 0.2 0.2 {}
T {feedback} 1870 -45 0 0 0.2 0.2 {}
T {reset} 2090 -400 0 1 0.2 0.2 {}
T {reset when
inn wins} 2090 -290 0 1 0.2 0.2 {}
T {active-low
reset} 2330 -395 0 1 0.2 0.2 {}
T {active-low
reset} 2330 -55 0 1 0.2 0.2 {}
T {same load on
sense_n in
either state} 2570 -395 0 1 0.2 0.2 {}
T {same load on
sense_n} 2570 -55 0 1 0.2 0.2 {}
T {5 fF logic
load} 2910 -395 0 0 0.2 0.2 {}
T {5 fF logic
load} 2910 -55 0 0 0.2 0.2 {}
N -1820 -520 3140 -520 {}
N -1820 100 3140 100 {}
N -1740 -440 -1760 -440 {}
N -1760 -440 -1760 -200 {}
N -1760 -200 -1760 20 {}
N -1760 20 -1740 20 {}
N -1820 -200 -1760 -200 {}
N -1700 -520 -1700 -470 {}
N -1700 -410 -1700 -200 {}
N -1700 -200 -1700 -10 {}
N -1700 50 -1700 100 {}
N -1700 -440 -1600 -440 {}
N -1600 -440 -1600 -520 {}
N -1700 20 -1600 20 {}
N -1600 20 -1600 100 {}
N -1700 -200 -1520 -200 {}
N -1520 -440 -1520 -200 {}
N -1520 -200 -1520 20 {}
N -1500 -440 -1520 -440 {}
N -1500 20 -1520 20 {}
N -1460 -520 -1460 -470 {}
N -1460 -410 -1460 -360 {}
N -1460 -360 -1220 -360 {}
N -1460 -60 -1460 -10 {}
N -1460 -60 -1220 -60 {}
N -1460 50 -1460 100 {}
N -1460 -440 -1360 -440 {}
N -1360 -440 -1360 -520 {}
N -1460 20 -1360 20 {}
N -1360 20 -1360 100 {}
N -1220 -520 -1220 -470 {}
N -1220 -410 -1220 -360 {}
N -1220 -360 -1220 -150 {}
N -1220 -90 -1220 -60 {}
N -1260 -440 -1280 -440 {}
N -1280 -440 -1280 -250 {}
N -1280 -250 -1280 -120 {}
N -1280 -120 -1260 -120 {}
N -1340 -250 -1280 -250 {}
N -1220 -440 -1120 -440 {}
N -1120 -440 -1120 -520 {}
N -1220 -120 -1120 -120 {}
N -1120 -120 -1120 100 {}
N -1220 -360 -1040 -360 {}
N -1020 -440 -1040 -440 {}
N -1040 -440 -1040 -360 {}
N -1040 -360 -1040 20 {}
N -1040 20 -1020 20 {}
N -980 -520 -980 -470 {}
N -980 -410 -980 -200 {}
N -980 -200 -980 -10 {}
N -980 50 -980 100 {}
N -980 -440 -880 -440 {}
N -880 -440 -880 -520 {}
N -980 20 -880 20 {}
N -880 20 -880 100 {}
N -980 -200 -900 -200 {}
N -900 -200 -820 -200 {}
N -600 -520 -600 -470 {}
N -360 -520 -360 -470 {}
N -120 -520 -120 -470 {}
N -360 -410 -360 -370 {}
N -360 -370 -300 -370 {}
N -300 -370 -120 -370 {}
N -120 -410 -120 -370 {}
N -120 -370 -120 -330 {}
N -600 -410 -600 -230 {}
N -600 -230 -480 -230 {}
N -480 -230 -120 -230 {}
N -120 -270 -120 -230 {}
N -120 -230 -120 -190 {}
N -120 -130 -120 -90 {}
N -120 -90 -60 -90 {}
N -60 -90 0 -90 {}
N 0 -90 120 -90 {}
N 120 -90 120 -130 {}
N 0 -90 0 10 {}
N 0 70 0 100 {}
N -200 -160 -180 -160 {}
N -180 -160 -160 -160 {}
N -80 -440 -60 -440 {}
N -60 -440 -60 -390 {}
N -60 -390 -60 -300 {}
N -60 -300 -80 -300 {}
N 80 -440 60 -440 {}
N 60 -440 60 -390 {}
N 60 -390 60 -300 {}
N 60 -300 80 -300 {}
N -60 -390 120 -370 {}
N 60 -390 -120 -370 {}
N 600 -520 600 -470 {}
N 360 -520 360 -470 {}
N 120 -520 120 -470 {}
N 360 -410 360 -370 {}
N 360 -370 300 -370 {}
N 300 -370 120 -370 {}
N 120 -410 120 -370 {}
N 120 -370 120 -330 {}
N 600 -410 600 -230 {}
N 600 -230 480 -230 {}
N 480 -230 120 -230 {}
N 120 -270 120 -230 {}
N 120 -230 120 -190 {}
N 200 -160 180 -160 {}
N 180 -160 160 -160 {}
N -600 -440 -500 -440 {}
N -500 -440 -500 -520 {}
N -360 -440 -260 -440 {}
N -260 -440 -260 -520 {}
N -120 -440 -220 -440 {}
N -220 -440 -220 -520 {}
N -120 -300 -220 -300 {}
N -120 -160 0 -160 {}
N 600 -440 500 -440 {}
N 500 -440 500 -520 {}
N 360 -440 260 -440 {}
N 260 -440 260 -520 {}
N 120 -440 220 -440 {}
N 220 -440 220 -520 {}
N 120 -300 220 -300 {}
N 120 -160 0 -160 {}
N 0 40 100 40 {}
N 100 40 100 100 {}
N 860 -440 840 -440 {}
N 840 -440 840 -200 {}
N 840 -200 840 20 {}
N 840 20 860 20 {}
N 820 -200 840 -200 {}
N 900 -520 900 -470 {}
N 900 -410 900 -200 {}
N 900 -200 900 -10 {}
N 900 50 900 100 {}
N 900 -440 1000 -440 {}
N 1000 -440 1000 -520 {}
N 900 20 1000 20 {}
N 1000 20 1000 100 {}
N 900 -200 1080 -200 {}
N 1100 -440 1080 -440 {}
N 1080 -440 1080 -200 {}
N 1080 -200 1080 20 {}
N 1080 20 1100 20 {}
N 1140 -520 1140 -470 {}
N 1140 -410 1140 -200 {}
N 1140 -200 1140 -10 {}
N 1140 50 1140 100 {}
N 1140 -440 1240 -440 {}
N 1240 -440 1240 -520 {}
N 1140 20 1240 20 {}
N 1240 20 1240 100 {}
N 1140 -200 1320 -200 {}
N 1340 -440 1320 -440 {}
N 1320 -440 1320 -200 {}
N 1320 -200 1320 -120 {}
N 1320 -120 1340 -120 {}
N 1380 -520 1380 -470 {}
N 1380 -410 1380 -360 {}
N 1380 -360 1380 -150 {}
N 1380 -90 1380 -60 {}
N 1380 -360 1500 -360 {}
N 1500 -360 1620 -360 {}
N 1380 -60 1620 -60 {}
N 1620 -60 1620 -10 {}
N 1380 -440 1480 -440 {}
N 1480 -440 1480 -520 {}
N 1380 -120 1480 -120 {}
N 1620 -520 1620 -470 {}
N 1620 -410 1620 -360 {}
N 1620 50 1620 100 {}
N 1660 -440 1680 -440 {}
N 1680 -440 1680 -300 {}
N 1680 -300 1680 20 {}
N 1680 20 1660 20 {}
N 1620 -440 1520 -440 {}
N 1520 -440 1520 -520 {}
N 1620 20 1520 20 {}
N 1520 20 1520 100 {}
N 1820 -440 1800 -440 {}
N 1800 -440 1800 -300 {}
N 1800 -300 1800 20 {}
N 1800 20 1820 20 {}
N 1620 -360 1800 -300 {}
N 1860 -360 1680 -300 {}
N 1860 -520 1860 -470 {}
N 1860 -410 1860 -360 {}
N 1860 50 1860 100 {}
N 1860 -60 1860 -10 {}
N 1860 -60 2100 -60 {}
N 1860 -360 1980 -360 {}
N 1980 -360 2100 -360 {}
N 1860 -440 1960 -440 {}
N 1960 -440 1960 -520 {}
N 1860 20 1960 20 {}
N 1960 20 1960 100 {}
N 2140 -440 2160 -440 {}
N 2160 -440 2160 -200 {}
N 2160 -200 2160 -120 {}
N 2160 -120 2140 -120 {}
N 2100 -520 2100 -470 {}
N 2100 -410 2100 -360 {}
N 2100 -360 2100 -150 {}
N 2100 -90 2100 -60 {}
N 2100 -440 2000 -440 {}
N 2000 -440 2000 -520 {}
N 2100 -120 2000 -120 {}
N 2160 -200 2340 -200 {}
N 2380 -440 2400 -440 {}
N 2400 -440 2400 -200 {}
N 2400 -200 2400 20 {}
N 2400 20 2380 20 {}
N 2340 -520 2340 -470 {}
N 2340 -410 2340 -200 {}
N 2340 -200 2340 -10 {}
N 2340 50 2340 100 {}
N 2340 -440 2240 -440 {}
N 2240 -440 2240 -520 {}
N 2340 20 2240 20 {}
N 2240 20 2240 100 {}
N 2400 -200 2580 -200 {}
N 2620 -440 2640 -440 {}
N 2640 -440 2640 -200 {}
N 2640 -200 2640 20 {}
N 2640 20 2620 20 {}
N 2640 -200 2660 -200 {}
N 2580 -520 2580 -470 {}
N 2580 -410 2580 -200 {}
N 2580 -200 2580 -10 {}
N 2580 50 2580 100 {}
N 2580 -440 2480 -440 {}
N 2480 -440 2480 -520 {}
N 2580 20 2480 20 {}
N 2480 20 2480 100 {}
N 2860 -440 2840 -440 {}
N 2840 -440 2840 -200 {}
N 2840 -200 2840 20 {}
N 2840 20 2860 20 {}
N 2820 -200 2840 -200 {}
N 2900 -520 2900 -470 {}
N 2900 -410 2900 -200 {}
N 2900 -200 2900 -10 {}
N 2900 50 2900 100 {}
N 2900 -440 3000 -440 {}
N 3000 -440 3000 -520 {}
N 2900 20 3000 20 {}
N 3000 20 3000 100 {}
N 2900 -200 3060 -200 {}
N 3060 -200 3140 -200 {}
C {iopin.sym} -1820 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1820 100 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=inp}
C {ipin.sym} 200 -160 0 1 {name=p4 lab=inn}
C {ipin.sym} -1820 -200 0 0 {name=p5 lab=clk}
C {ipin.sym} -1340 -250 0 0 {name=p6 lab=en}
C {opin.sym} 3140 -200 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} -1720 20 0 0 {name=Mclkn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1720 -440 0 0 {name=Mclkp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1240 -120 0 0 {name=Mgaten1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1480 20 0 0 {name=Mgaten2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1240 -440 0 0 {name=Mgatep1 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1480 -440 0 0 {name=Mgatep2 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 20 0 0 {name=Mstrn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -440 0 0 {name=Mstrp L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 40 0 0 {name=Mtail L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -160 0 0 {name=Minp L=0.75 W=6 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -160 0 1 {name=Minn L=0.75 W=6 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 -300 0 1 {name=Mlatnp L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=Mlatnn L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -100 -440 0 1 {name=Mlatpp L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -440 0 0 {name=Mlatpn L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -380 -440 0 0 {name=Mrstsp L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -440 0 1 {name=Mrstsn L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -620 -440 0 0 {name=Mrstdp L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -440 0 1 {name=Mrstdn L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 20 0 0 {name=Mbufpn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -440 0 0 {name=Mbufpp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 20 0 1 {name=Mbufnn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -440 0 1 {name=Mbufnp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 20 0 0 {name=Minvpn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -440 0 0 {name=Minvpp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 20 0 1 {name=Minvnn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -440 0 1 {name=Minvnp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -120 0 0 {name=Mq1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 20 0 1 {name=Mq2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -440 0 0 {name=Mq3 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -440 0 1 {name=Mq4 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -120 0 1 {name=Mqb1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 20 0 0 {name=Mqb2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -440 0 1 {name=Mqb3 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -440 0 0 {name=Mqb4 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 20 0 0 {name=Moutn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -440 0 0 {name=Moutp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 -200 0 1 {name=l1 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -640 -440 0 0 {name=l3 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -400 -440 0 0 {name=l4 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 640 -440 0 1 {name=l5 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 400 -440 0 1 {name=l6 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -40 40 0 0 {name=l7 sig_type=std_logic lab=strobe}
C {lab_pin.sym} -220 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -160 3 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l15 sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1480 -120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -120 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 -200 0 1 {name=l20 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 2820 -200 0 0 {name=l21 sig_type=std_logic lab=qb}
C {lab_wire.sym} -1620 -200 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_wire.sym} -1400 -360 0 0 {name=l23 sig_type=std_logic lab=strobeb}
C {lab_wire.sym} -1340 -60 0 0 {name=l24 sig_type=std_logic lab=gate_mid}
C {lab_wire.sym} 60 -90 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_wire.sym} -260 -230 0 0 {name=l26 sig_type=std_logic lab=drain_p}
C {lab_wire.sym} 300 -230 0 0 {name=l27 sig_type=std_logic lab=drain_n}
C {lab_wire.sym} -200 -370 0 0 {name=l28 sig_type=std_logic lab=sense_p}
C {lab_wire.sym} 260 -370 0 0 {name=l29 sig_type=std_logic lab=sense_n}
C {lab_wire.sym} 990 -200 0 0 {name=l30 sig_type=std_logic lab=set}
C {lab_wire.sym} 1240 -200 0 0 {name=l31 sig_type=std_logic lab=set_b}
C {lab_wire.sym} 1450 -360 0 0 {name=l32 sig_type=std_logic lab=q}
C {lab_wire.sym} 1500 -60 0 0 {name=l33 sig_type=std_logic lab=q_mid}
C {lab_wire.sym} 1940 -360 0 0 {name=l34 sig_type=std_logic lab=qb}
C {lab_wire.sym} 1980 -60 0 0 {name=l35 sig_type=std_logic lab=qb_mid}
C {lab_wire.sym} 2260 -200 0 0 {name=l36 sig_type=std_logic lab=reset_b}
C {lab_wire.sym} 2500 -200 0 0 {name=l37 sig_type=std_logic lab=reset}
