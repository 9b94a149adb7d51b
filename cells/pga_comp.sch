v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_comp: typed out by tools/schgen.tcl from cells/pga_comp.tcl, do not edit} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 90 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 120 0 0 {name=p5 lab=clk}
C {ipin.sym} -300 150 0 0 {name=p6 lab=en}
C {opin.sym} -300 180 0 0 {name=p7 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mclkn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 -30.0 0 1 {name=l_Mclkn_D sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20.0 0.0 0 0 {name=l_Mclkn_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 20.0 30.0 0 1 {name=l_Mclkn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20.0 0.0 0 1 {name=l_Mclkn_B sig_type=std_logic lab=vss}
T {clock inverter} -40 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=Mclkp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540.0 30.0 0 1 {name=l_Mclkp_D sig_type=std_logic lab=clkb}
C {lab_pin.sym} 500.0 0.0 0 0 {name=l_Mclkp_G sig_type=std_logic lab=clk}
C {lab_pin.sym} 540.0 -30.0 0 1 {name=l_Mclkp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540.0 0.0 0 1 {name=l_Mclkp_B sig_type=std_logic lab=vdd}
T {clock inverter} 480 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Mgaten1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060.0 -30.0 0 1 {name=l_Mgaten1_D sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 1020.0 0.0 0 0 {name=l_Mgaten1_G sig_type=std_logic lab=en}
C {lab_pin.sym} 1060.0 30.0 0 1 {name=l_Mgaten1_S sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 1060.0 0.0 0 1 {name=l_Mgaten1_B sig_type=std_logic lab=vss}
T {nand, en} 1000 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=Mgaten2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580.0 -30.0 0 1 {name=l_Mgaten2_D sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 1540.0 0.0 0 0 {name=l_Mgaten2_G sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1580.0 30.0 0 1 {name=l_Mgaten2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580.0 0.0 0 1 {name=l_Mgaten2_B sig_type=std_logic lab=vss}
T {nand, clkb} 1520 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=Mgatep1 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100.0 30.0 0 1 {name=l_Mgatep1_D sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 2060.0 0.0 0 0 {name=l_Mgatep1_G sig_type=std_logic lab=en}
C {lab_pin.sym} 2100.0 -30.0 0 1 {name=l_Mgatep1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100.0 0.0 0 1 {name=l_Mgatep1_B sig_type=std_logic lab=vdd}
T {nand, en} 2040 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mgatep2 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 250.0 0 1 {name=l_Mgatep2_D sig_type=std_logic lab=strobeb}
C {lab_pin.sym} -20.0 220.0 0 0 {name=l_Mgatep2_G sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20.0 190.0 0 1 {name=l_Mgatep2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20.0 220.0 0 1 {name=l_Mgatep2_B sig_type=std_logic lab=vdd}
T {nand, clkb} -40 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=Mstrn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540.0 190.0 0 1 {name=l_Mstrn_D sig_type=std_logic lab=strobe}
C {lab_pin.sym} 500.0 220.0 0 0 {name=l_Mstrn_G sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 540.0 250.0 0 1 {name=l_Mstrn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540.0 220.0 0 1 {name=l_Mstrn_B sig_type=std_logic lab=vss}
T {strobe driver, pulls the tail gate off} 480 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=Mstrp L=0.25 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060.0 250.0 0 1 {name=l_Mstrp_D sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1020.0 220.0 0 0 {name=l_Mstrp_G sig_type=std_logic lab=strobeb}
C {lab_pin.sym} 1060.0 190.0 0 1 {name=l_Mstrp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060.0 220.0 0 1 {name=l_Mstrp_B sig_type=std_logic lab=vdd}
T {strobe driver, sub-ns rise onto the tail and resets} 1000 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=Mtail L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580.0 190.0 0 1 {name=l_Mtail_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1540.0 220.0 0 0 {name=l_Mtail_G sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1580.0 250.0 0 1 {name=l_Mtail_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580.0 220.0 0 1 {name=l_Mtail_B sig_type=std_logic lab=vss}
T {tail switch, off in reset, so no static path} 1520 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 220 0 0 {name=Minp L=0.75 W=6 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100.0 190.0 0 1 {name=l_Minp_D sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 2060.0 220.0 0 0 {name=l_Minp_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 2100.0 250.0 0 1 {name=l_Minp_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 2100.0 220.0 0 1 {name=l_Minp_B sig_type=std_logic lab=vss}
T {LVT for drive at 0.6 V and ss_cold, WL = 4.5 um2 for the offset} 2040 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=Minn L=0.75 W=6 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20.0 410.0 0 1 {name=l_Minn_D sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -20.0 440.0 0 0 {name=l_Minn_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 20.0 470.0 0 1 {name=l_Minn_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20.0 440.0 0 1 {name=l_Minn_B sig_type=std_logic lab=vss}
T {LVT for drive at 0.6 V and ss_cold, WL = 4.5 um2 for the offset} -40 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=Mlatnp L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540.0 410.0 0 1 {name=l_Mlatnp_D sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 500.0 440.0 0 0 {name=l_Mlatnp_G sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 540.0 470.0 0 1 {name=l_Mlatnp_S sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 540.0 440.0 0 1 {name=l_Mlatnp_B sig_type=std_logic lab=vss}
T {0.12 of its offset reaches the input} 480 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=Mlatnn L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060.0 410.0 0 1 {name=l_Mlatnn_D sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1020.0 440.0 0 0 {name=l_Mlatnn_G sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1060.0 470.0 0 1 {name=l_Mlatnn_S sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1060.0 440.0 0 1 {name=l_Mlatnn_B sig_type=std_logic lab=vss}
T {0.12 of its offset reaches the input} 1000 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 440 0 0 {name=Mlatpp L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580.0 470.0 0 1 {name=l_Mlatpp_D sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 1540.0 440.0 0 0 {name=l_Mlatpp_G sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1580.0 410.0 0 1 {name=l_Mlatpp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580.0 440.0 0 1 {name=l_Mlatpp_B sig_type=std_logic lab=vdd}
T {0.01 of its offset reaches the input} 1520 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 440 0 0 {name=Mlatpn L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100.0 470.0 0 1 {name=l_Mlatpn_D sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 2060.0 440.0 0 0 {name=l_Mlatpn_G sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 2100.0 410.0 0 1 {name=l_Mlatpn_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100.0 440.0 0 1 {name=l_Mlatpn_B sig_type=std_logic lab=vdd}
T {0.01 of its offset reaches the input} 2040 500 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=Mrstsp L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 690.0 0 1 {name=l_Mrstsp_D sig_type=std_logic lab=sense_p}
C {lab_pin.sym} -20.0 660.0 0 0 {name=l_Mrstsp_G sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20.0 630.0 0 1 {name=l_Mrstsp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20.0 660.0 0 1 {name=l_Mrstsp_B sig_type=std_logic lab=vdd}
T {output reset} -40 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=Mrstsn L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540.0 690.0 0 1 {name=l_Mrstsn_D sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 500.0 660.0 0 0 {name=l_Mrstsn_G sig_type=std_logic lab=strobe}
C {lab_pin.sym} 540.0 630.0 0 1 {name=l_Mrstsn_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540.0 660.0 0 1 {name=l_Mrstsn_B sig_type=std_logic lab=vdd}
T {output reset} 480 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 660 0 0 {name=Mrstdp L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060.0 690.0 0 1 {name=l_Mrstdp_D sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1020.0 660.0 0 0 {name=l_Mrstdp_G sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1060.0 630.0 0 1 {name=l_Mrstdp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060.0 660.0 0 1 {name=l_Mrstdp_B sig_type=std_logic lab=vdd}
T {inner reset, clears memory} 1000 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=Mrstdn L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580.0 690.0 0 1 {name=l_Mrstdn_D sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1540.0 660.0 0 0 {name=l_Mrstdn_G sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1580.0 630.0 0 1 {name=l_Mrstdn_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580.0 660.0 0 1 {name=l_Mrstdn_B sig_type=std_logic lab=vdd}
T {inner reset, clears memory} 1520 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 660 0 0 {name=Mbufpn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100.0 630.0 0 1 {name=l_Mbufpn_D sig_type=std_logic lab=set}
C {lab_pin.sym} 2060.0 660.0 0 0 {name=l_Mbufpn_G sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 2100.0 690.0 0 1 {name=l_Mbufpn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100.0 660.0 0 1 {name=l_Mbufpn_B sig_type=std_logic lab=vss}
T {same load on sense_p in either state} 2040 720 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=Mbufpp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 910.0 0 1 {name=l_Mbufpp_D sig_type=std_logic lab=set}
C {lab_pin.sym} -20.0 880.0 0 0 {name=l_Mbufpp_G sig_type=std_logic lab=sense_p}
C {lab_pin.sym} 20.0 850.0 0 1 {name=l_Mbufpp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20.0 880.0 0 1 {name=l_Mbufpp_B sig_type=std_logic lab=vdd}
T {same load on sense_p in either state} -40 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=Mbufnn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540.0 850.0 0 1 {name=l_Mbufnn_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 500.0 880.0 0 0 {name=l_Mbufnn_G sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 540.0 910.0 0 1 {name=l_Mbufnn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 540.0 880.0 0 1 {name=l_Mbufnn_B sig_type=std_logic lab=vss}
T {same load on sense_n in either state} 480 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=Mbufnp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060.0 910.0 0 1 {name=l_Mbufnp_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 1020.0 880.0 0 0 {name=l_Mbufnp_G sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1060.0 850.0 0 1 {name=l_Mbufnp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060.0 880.0 0 1 {name=l_Mbufnp_B sig_type=std_logic lab=vdd}
T {same load on sense_n in either state} 1000 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=Minvpn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580.0 850.0 0 1 {name=l_Minvpn_D sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1540.0 880.0 0 0 {name=l_Minvpn_G sig_type=std_logic lab=set}
C {lab_pin.sym} 1580.0 910.0 0 1 {name=l_Minvpn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580.0 880.0 0 1 {name=l_Minvpn_B sig_type=std_logic lab=vss}
T {active-low set} 1520 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 880 0 0 {name=Minvpp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100.0 910.0 0 1 {name=l_Minvpp_D sig_type=std_logic lab=set_b}
C {lab_pin.sym} 2060.0 880.0 0 0 {name=l_Minvpp_G sig_type=std_logic lab=set}
C {lab_pin.sym} 2100.0 850.0 0 1 {name=l_Minvpp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100.0 880.0 0 1 {name=l_Minvpp_B sig_type=std_logic lab=vdd}
T {active-low set} 2040 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Minvnn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 1070.0 0 1 {name=l_Minvnn_D sig_type=std_logic lab=reset_b}
C {lab_pin.sym} -20.0 1100.0 0 0 {name=l_Minvnn_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 20.0 1130.0 0 1 {name=l_Minvnn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20.0 1100.0 0 1 {name=l_Minvnn_B sig_type=std_logic lab=vss}
T {active-low reset} -40 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=Minvnp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540.0 1130.0 0 1 {name=l_Minvnp_D sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 500.0 1100.0 0 0 {name=l_Minvnp_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 540.0 1070.0 0 1 {name=l_Minvnp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540.0 1100.0 0 1 {name=l_Minvnp_B sig_type=std_logic lab=vdd}
T {active-low reset} 480 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=Mq1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060.0 1070.0 0 1 {name=l_Mq1_D sig_type=std_logic lab=q}
C {lab_pin.sym} 1020.0 1100.0 0 0 {name=l_Mq1_G sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1060.0 1130.0 0 1 {name=l_Mq1_S sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 1060.0 1100.0 0 1 {name=l_Mq1_B sig_type=std_logic lab=vss}
T {set when inp wins} 1000 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=Mq2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580.0 1070.0 0 1 {name=l_Mq2_D sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 1540.0 1100.0 0 0 {name=l_Mq2_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580.0 1130.0 0 1 {name=l_Mq2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580.0 1100.0 0 1 {name=l_Mq2_B sig_type=std_logic lab=vss}
T {feedback} 1520 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1100 0 0 {name=Mq3 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100.0 1130.0 0 1 {name=l_Mq3_D sig_type=std_logic lab=q}
C {lab_pin.sym} 2060.0 1100.0 0 0 {name=l_Mq3_G sig_type=std_logic lab=set_b}
C {lab_pin.sym} 2100.0 1070.0 0 1 {name=l_Mq3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100.0 1100.0 0 1 {name=l_Mq3_B sig_type=std_logic lab=vdd}
T {set} 2040 1160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=Mq4 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 1350.0 0 1 {name=l_Mq4_D sig_type=std_logic lab=q}
C {lab_pin.sym} -20.0 1320.0 0 0 {name=l_Mq4_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 20.0 1290.0 0 1 {name=l_Mq4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20.0 1320.0 0 1 {name=l_Mq4_B sig_type=std_logic lab=vdd}
T {feedback} -40 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=Mqb1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540.0 1290.0 0 1 {name=l_Mqb1_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 500.0 1320.0 0 0 {name=l_Mqb1_G sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 540.0 1350.0 0 1 {name=l_Mqb1_S sig_type=std_logic lab=qb_mid}
C {lab_pin.sym} 540.0 1320.0 0 1 {name=l_Mqb1_B sig_type=std_logic lab=vss}
T {reset when inn wins} 480 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1320 0 0 {name=Mqb2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060.0 1290.0 0 1 {name=l_Mqb2_D sig_type=std_logic lab=qb_mid}
C {lab_pin.sym} 1020.0 1320.0 0 0 {name=l_Mqb2_G sig_type=std_logic lab=q}
C {lab_pin.sym} 1060.0 1350.0 0 1 {name=l_Mqb2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060.0 1320.0 0 1 {name=l_Mqb2_B sig_type=std_logic lab=vss}
T {feedback} 1000 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1320 0 0 {name=Mqb3 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580.0 1350.0 0 1 {name=l_Mqb3_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 1540.0 1320.0 0 0 {name=l_Mqb3_G sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1580.0 1290.0 0 1 {name=l_Mqb3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580.0 1320.0 0 1 {name=l_Mqb3_B sig_type=std_logic lab=vdd}
T {reset} 1520 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1320 0 0 {name=Mqb4 L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100.0 1350.0 0 1 {name=l_Mqb4_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 2060.0 1320.0 0 0 {name=l_Mqb4_G sig_type=std_logic lab=q}
C {lab_pin.sym} 2100.0 1290.0 0 1 {name=l_Mqb4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100.0 1320.0 0 1 {name=l_Mqb4_B sig_type=std_logic lab=vdd}
T {feedback} 2040 1380 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=Moutn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20.0 1510.0 0 1 {name=l_Moutn_D sig_type=std_logic lab=out}
C {lab_pin.sym} -20.0 1540.0 0 0 {name=l_Moutn_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 20.0 1570.0 0 1 {name=l_Moutn_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20.0 1540.0 0 1 {name=l_Moutn_B sig_type=std_logic lab=vss}
T {5 fF logic load} -40 1600 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1540 0 0 {name=Moutp L=0.25 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540.0 1570.0 0 1 {name=l_Moutp_D sig_type=std_logic lab=out}
C {lab_pin.sym} 500.0 1540.0 0 0 {name=l_Moutp_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 540.0 1510.0 0 1 {name=l_Moutp_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540.0 1540.0 0 1 {name=l_Moutp_B sig_type=std_logic lab=vdd}
T {5 fF logic load} 480 1600 0 0 0.18 0.18 {}
