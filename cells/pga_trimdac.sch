v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pga_trimdac: 5-bit trim DAC at the folding nodes, typed out by tools/gen_trimdac.tcl, edit the script, not this file} -400 -1480 0 0 0.5 0.5 {}
N -400 -1300 11800 -1300 {}
N -400 440 11800 440 {}
N -400 -820 5700 -820 {}
N -400 -820 -400 440 {}
N -300 -420 11800 -420 {}
N 1900 -60 11800 -60 {}
N 1900 -460 11800 -460 {}
C {lab_pin.sym} 1900 -460 0 0 {name=l1 sig_type=std_logic lab=vref}
N 1900 -740 11900 -740 {}
N 1900 -700 11900 -700 {}
T {top leg, 3 x 3 units,
dV = vcm/48 = 16.7 mV;
three strings cut the
mismatch of dV, which
scales all 31 steps} -300 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -20 -340 0 0 {name=RT11 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N -20 -420 -20 -370 {}
N -40 -340 -60 -340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -20 -260 0 0 {name=RT12 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N -20 -310 -20 -290 {}
N -40 -260 -60 -260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -20 -180 0 0 {name=RT13 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N -20 -230 -20 -210 {}
N -40 -180 -60 -180 {}
N -60 -340 -60 440 {}
N -20 -150 -20 -130 {}
C {lab_pin.sym} -20 -130 0 1 {name=l2 sig_type=std_logic lab=vref}
C {lab_wire.sym} -20 -300 0 1 {name=l3 sig_type=std_logic lab=top1_1}
C {lab_wire.sym} -20 -220 0 1 {name=l4 sig_type=std_logic lab=top1_2}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -340 0 0 {name=RT21 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 160 -420 160 -370 {}
N 140 -340 120 -340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -260 0 0 {name=RT22 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 160 -310 160 -290 {}
N 140 -260 120 -260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 -180 0 0 {name=RT23 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 160 -230 160 -210 {}
N 140 -180 120 -180 {}
N 120 -340 120 440 {}
N 160 -150 160 -130 {}
C {lab_pin.sym} 160 -130 0 1 {name=l5 sig_type=std_logic lab=vref}
C {lab_wire.sym} 160 -300 0 1 {name=l6 sig_type=std_logic lab=top2_1}
C {lab_wire.sym} 160 -220 0 1 {name=l7 sig_type=std_logic lab=top2_2}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 -340 0 0 {name=RT31 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 340 -420 340 -370 {}
N 320 -340 300 -340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 -260 0 0 {name=RT32 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 340 -310 340 -290 {}
N 320 -260 300 -260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 -180 0 0 {name=RT33 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 340 -230 340 -210 {}
N 320 -180 300 -180 {}
N 300 -340 300 440 {}
N 340 -150 340 -130 {}
C {lab_pin.sym} 340 -130 0 1 {name=l8 sig_type=std_logic lab=vref}
C {lab_wire.sym} 340 -300 0 1 {name=l9 sig_type=std_logic lab=top3_1}
C {lab_wire.sym} 340 -220 0 1 {name=l10 sig_type=std_logic lab=top3_2}
T {47 units below the tap, equal to the top one;
columns joined by their end labels} 520 -620 0 0 0.2 0.2 {}
N 560 -390 560 -370 {}
C {lab_pin.sym} 560 -390 0 1 {name=l11 sig_type=std_logic lab=vref}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -340 0 0 {name=RB1 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 540 -340 520 -340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -260 0 0 {name=RB2 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 560 -310 560 -290 {}
C {lab_wire.sym} 560 -300 0 1 {name=l12 sig_type=std_logic lab=div1}
N 540 -260 520 -260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -180 0 0 {name=RB3 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 560 -230 560 -210 {}
C {lab_wire.sym} 560 -220 0 1 {name=l13 sig_type=std_logic lab=div2}
N 540 -180 520 -180 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -100 0 0 {name=RB4 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 560 -150 560 -130 {}
C {lab_wire.sym} 560 -140 0 1 {name=l14 sig_type=std_logic lab=div3}
N 540 -100 520 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 -20 0 0 {name=RB5 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 560 -70 560 -50 {}
C {lab_wire.sym} 560 -60 0 1 {name=l15 sig_type=std_logic lab=div4}
N 540 -20 520 -20 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 60 0 0 {name=RB6 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 560 10 560 30 {}
C {lab_wire.sym} 560 20 0 1 {name=l16 sig_type=std_logic lab=div5}
N 540 60 520 60 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 140 0 0 {name=RB7 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 560 90 560 110 {}
C {lab_wire.sym} 560 100 0 1 {name=l17 sig_type=std_logic lab=div6}
N 540 140 520 140 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 220 0 0 {name=RB8 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 560 170 560 190 {}
C {lab_wire.sym} 560 180 0 1 {name=l18 sig_type=std_logic lab=div7}
N 540 220 520 220 {}
N 520 -340 520 440 {}
N 560 250 560 270 {}
C {lab_pin.sym} 560 270 0 1 {name=l19 sig_type=std_logic lab=div8}
N 740 -390 740 -370 {}
C {lab_pin.sym} 740 -390 0 1 {name=l20 sig_type=std_logic lab=div8}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -340 0 0 {name=RB9 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 720 -340 700 -340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -260 0 0 {name=RB10 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 740 -310 740 -290 {}
C {lab_wire.sym} 740 -300 0 1 {name=l21 sig_type=std_logic lab=div9}
N 720 -260 700 -260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -180 0 0 {name=RB11 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 740 -230 740 -210 {}
C {lab_wire.sym} 740 -220 0 1 {name=l22 sig_type=std_logic lab=div10}
N 720 -180 700 -180 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -100 0 0 {name=RB12 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 740 -150 740 -130 {}
C {lab_wire.sym} 740 -140 0 1 {name=l23 sig_type=std_logic lab=div11}
N 720 -100 700 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 -20 0 0 {name=RB13 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 740 -70 740 -50 {}
C {lab_wire.sym} 740 -60 0 1 {name=l24 sig_type=std_logic lab=div12}
N 720 -20 700 -20 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 60 0 0 {name=RB14 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 740 10 740 30 {}
C {lab_wire.sym} 740 20 0 1 {name=l25 sig_type=std_logic lab=div13}
N 720 60 700 60 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 140 0 0 {name=RB15 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 740 90 740 110 {}
C {lab_wire.sym} 740 100 0 1 {name=l26 sig_type=std_logic lab=div14}
N 720 140 700 140 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 220 0 0 {name=RB16 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 740 170 740 190 {}
C {lab_wire.sym} 740 180 0 1 {name=l27 sig_type=std_logic lab=div15}
N 720 220 700 220 {}
N 700 -340 700 440 {}
N 740 250 740 270 {}
C {lab_pin.sym} 740 270 0 1 {name=l28 sig_type=std_logic lab=div16}
N 920 -390 920 -370 {}
C {lab_pin.sym} 920 -390 0 1 {name=l29 sig_type=std_logic lab=div16}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -340 0 0 {name=RB17 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 900 -340 880 -340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -260 0 0 {name=RB18 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 920 -310 920 -290 {}
C {lab_wire.sym} 920 -300 0 1 {name=l30 sig_type=std_logic lab=div17}
N 900 -260 880 -260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -180 0 0 {name=RB19 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 920 -230 920 -210 {}
C {lab_wire.sym} 920 -220 0 1 {name=l31 sig_type=std_logic lab=div18}
N 900 -180 880 -180 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -100 0 0 {name=RB20 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 920 -150 920 -130 {}
C {lab_wire.sym} 920 -140 0 1 {name=l32 sig_type=std_logic lab=div19}
N 900 -100 880 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -20 0 0 {name=RB21 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 920 -70 920 -50 {}
C {lab_wire.sym} 920 -60 0 1 {name=l33 sig_type=std_logic lab=div20}
N 900 -20 880 -20 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 60 0 0 {name=RB22 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 920 10 920 30 {}
C {lab_wire.sym} 920 20 0 1 {name=l34 sig_type=std_logic lab=div21}
N 900 60 880 60 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 140 0 0 {name=RB23 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 920 90 920 110 {}
C {lab_wire.sym} 920 100 0 1 {name=l35 sig_type=std_logic lab=div22}
N 900 140 880 140 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 220 0 0 {name=RB24 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 920 170 920 190 {}
C {lab_wire.sym} 920 180 0 1 {name=l36 sig_type=std_logic lab=div23}
N 900 220 880 220 {}
N 880 -340 880 440 {}
N 920 250 920 270 {}
C {lab_pin.sym} 920 270 0 1 {name=l37 sig_type=std_logic lab=div24}
N 1100 -390 1100 -370 {}
C {lab_pin.sym} 1100 -390 0 1 {name=l38 sig_type=std_logic lab=div24}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -340 0 0 {name=RB25 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1080 -340 1060 -340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -260 0 0 {name=RB26 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1100 -310 1100 -290 {}
C {lab_wire.sym} 1100 -300 0 1 {name=l39 sig_type=std_logic lab=div25}
N 1080 -260 1060 -260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -180 0 0 {name=RB27 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1100 -230 1100 -210 {}
C {lab_wire.sym} 1100 -220 0 1 {name=l40 sig_type=std_logic lab=div26}
N 1080 -180 1060 -180 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -100 0 0 {name=RB28 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1100 -150 1100 -130 {}
C {lab_wire.sym} 1100 -140 0 1 {name=l41 sig_type=std_logic lab=div27}
N 1080 -100 1060 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -20 0 0 {name=RB29 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1100 -70 1100 -50 {}
C {lab_wire.sym} 1100 -60 0 1 {name=l42 sig_type=std_logic lab=div28}
N 1080 -20 1060 -20 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 60 0 0 {name=RB30 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1100 10 1100 30 {}
C {lab_wire.sym} 1100 20 0 1 {name=l43 sig_type=std_logic lab=div29}
N 1080 60 1060 60 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 140 0 0 {name=RB31 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1100 90 1100 110 {}
C {lab_wire.sym} 1100 100 0 1 {name=l44 sig_type=std_logic lab=div30}
N 1080 140 1060 140 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 220 0 0 {name=RB32 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1100 170 1100 190 {}
C {lab_wire.sym} 1100 180 0 1 {name=l45 sig_type=std_logic lab=div31}
N 1080 220 1060 220 {}
N 1060 -340 1060 440 {}
N 1100 250 1100 270 {}
C {lab_pin.sym} 1100 270 0 1 {name=l46 sig_type=std_logic lab=div32}
N 1280 -390 1280 -370 {}
C {lab_pin.sym} 1280 -390 0 1 {name=l47 sig_type=std_logic lab=div32}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -340 0 0 {name=RB33 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1260 -340 1240 -340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -260 0 0 {name=RB34 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1280 -310 1280 -290 {}
C {lab_wire.sym} 1280 -300 0 1 {name=l48 sig_type=std_logic lab=div33}
N 1260 -260 1240 -260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -180 0 0 {name=RB35 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1280 -230 1280 -210 {}
C {lab_wire.sym} 1280 -220 0 1 {name=l49 sig_type=std_logic lab=div34}
N 1260 -180 1240 -180 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -100 0 0 {name=RB36 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1280 -150 1280 -130 {}
C {lab_wire.sym} 1280 -140 0 1 {name=l50 sig_type=std_logic lab=div35}
N 1260 -100 1240 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -20 0 0 {name=RB37 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1280 -70 1280 -50 {}
C {lab_wire.sym} 1280 -60 0 1 {name=l51 sig_type=std_logic lab=div36}
N 1260 -20 1240 -20 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 60 0 0 {name=RB38 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1280 10 1280 30 {}
C {lab_wire.sym} 1280 20 0 1 {name=l52 sig_type=std_logic lab=div37}
N 1260 60 1240 60 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 140 0 0 {name=RB39 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1280 90 1280 110 {}
C {lab_wire.sym} 1280 100 0 1 {name=l53 sig_type=std_logic lab=div38}
N 1260 140 1240 140 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 220 0 0 {name=RB40 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1280 170 1280 190 {}
C {lab_wire.sym} 1280 180 0 1 {name=l54 sig_type=std_logic lab=div39}
N 1260 220 1240 220 {}
N 1240 -340 1240 440 {}
N 1280 250 1280 270 {}
C {lab_pin.sym} 1280 270 0 1 {name=l55 sig_type=std_logic lab=div40}
N 1460 -390 1460 -370 {}
C {lab_pin.sym} 1460 -390 0 1 {name=l56 sig_type=std_logic lab=div40}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 -340 0 0 {name=RB41 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1440 -340 1420 -340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 -260 0 0 {name=RB42 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1460 -310 1460 -290 {}
C {lab_wire.sym} 1460 -300 0 1 {name=l57 sig_type=std_logic lab=div41}
N 1440 -260 1420 -260 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 -180 0 0 {name=RB43 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1460 -230 1460 -210 {}
C {lab_wire.sym} 1460 -220 0 1 {name=l58 sig_type=std_logic lab=div42}
N 1440 -180 1420 -180 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 -100 0 0 {name=RB44 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1460 -150 1460 -130 {}
C {lab_wire.sym} 1460 -140 0 1 {name=l59 sig_type=std_logic lab=div43}
N 1440 -100 1420 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 -20 0 0 {name=RB45 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1460 -70 1460 -50 {}
C {lab_wire.sym} 1460 -60 0 1 {name=l60 sig_type=std_logic lab=div44}
N 1440 -20 1420 -20 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 60 0 0 {name=RB46 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1460 10 1460 30 {}
C {lab_wire.sym} 1460 20 0 1 {name=l61 sig_type=std_logic lab=div45}
N 1440 60 1420 60 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1460 140 0 0 {name=RB47 W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1460 90 1460 110 {}
C {lab_wire.sym} 1460 100 0 1 {name=l62 sig_type=std_logic lab=div46}
N 1440 140 1420 140 {}
N 1420 -340 1420 440 {}
N 1460 170 1460 200 {}
N 1460 200 1640 200 {}
N 1640 200 1640 250 {}
C {lab_wire.sym} 1550 200 0 0 {name=l63 sig_type=std_logic lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} 1620 280 0 0 {name=MFOOT L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 280 0 0 {name=l64 sig_type=std_logic lab=pd_b}
N 1640 310 1640 440 {}
N 1640 280 1740 280 {}
N 1740 280 1740 340 {}
N 1740 340 1640 340 {}
T {opens the divider in
power-down, Ron far
under one unit} 1660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2040 -560 0 0 {name=MNA0R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2020 -560 0 0 {name=l65 sig_type=std_logic lab=b0}
N 2060 -590 2060 -610 {}
C {lab_pin.sym} 2060 -610 0 1 {name=l66 sig_type=std_logic lab=ga0}
N 2060 -530 2060 -460 {}
N 2060 -560 2150 -560 {}
C {lab_pin.sym} 2150 -560 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2280 -560 0 0 {name=MNA0C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2260 -560 0 0 {name=l68 sig_type=std_logic lab=b0_b}
N 2300 -590 2300 -610 {}
C {lab_pin.sym} 2300 -610 0 1 {name=l69 sig_type=std_logic lab=ga0}
N 2300 -530 2300 -420 {}
N 2300 -560 2390 -560 {}
C {lab_pin.sym} 2390 -560 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2520 -560 0 0 {name=MNB0C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2500 -560 0 0 {name=l71 sig_type=std_logic lab=b0}
N 2540 -590 2540 -610 {}
C {lab_pin.sym} 2540 -610 0 1 {name=l72 sig_type=std_logic lab=gb0}
N 2540 -530 2540 -420 {}
N 2540 -560 2630 -560 {}
C {lab_pin.sym} 2630 -560 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2760 -560 0 0 {name=MNB0R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2740 -560 0 0 {name=l74 sig_type=std_logic lab=b0_b}
N 2780 -590 2780 -610 {}
C {lab_pin.sym} 2780 -610 0 1 {name=l75 sig_type=std_logic lab=gb0}
N 2780 -530 2780 -460 {}
N 2780 -560 2870 -560 {}
C {lab_pin.sym} 2870 -560 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -300 0 0 {name=MA0 L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 -300 0 1 {name=MB0 L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -160 0 0 {name=MT0 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -300 0 0 {name=l77 sig_type=std_logic lab=ga0}
C {lab_pin.sym} 3260 -300 0 1 {name=l78 sig_type=std_logic lab=gb0}
N 3020 -330 3020 -740 {}
N 3220 -330 3220 -700 {}
N 3020 -270 3020 -230 {}
N 3220 -270 3220 -230 {}
N 3020 -230 3120 -230 {}
N 3120 -230 3220 -230 {}
N 3120 -230 3120 -190 {}
C {lab_wire.sym} 3150 -230 0 1 {name=l79 sig_type=std_logic lab=t0}
N 3020 -300 3120 -300 {}
N 3120 -300 3220 -300 {}
C {lab_pin.sym} 3120 -300 3 0 {name=l80 sig_type=std_logic lab=vss}
N 3080 -160 3060 -160 {}
N 3060 -160 3060 -60 {}
N 3120 -130 3120 -100 {}
N 3120 -100 3120 440 {}
N 3120 -160 3220 -160 {}
N 3220 -160 3220 -100 {}
N 3220 -100 3120 -100 {}
T {cell 0, 1 finger a side} 2060 -660 0 0 0.2 0.2 {}
T {input pair's unit finger,
1 finger of it, and as
many unit tails} 2840 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3440 -560 0 0 {name=MNA1R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3420 -560 0 0 {name=l81 sig_type=std_logic lab=b1}
N 3460 -590 3460 -610 {}
C {lab_pin.sym} 3460 -610 0 1 {name=l82 sig_type=std_logic lab=ga1}
N 3460 -530 3460 -460 {}
N 3460 -560 3550 -560 {}
C {lab_pin.sym} 3550 -560 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3680 -560 0 0 {name=MNA1C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3660 -560 0 0 {name=l84 sig_type=std_logic lab=b1_b}
N 3700 -590 3700 -610 {}
C {lab_pin.sym} 3700 -610 0 1 {name=l85 sig_type=std_logic lab=ga1}
N 3700 -530 3700 -420 {}
N 3700 -560 3790 -560 {}
C {lab_pin.sym} 3790 -560 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3920 -560 0 0 {name=MNB1C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3900 -560 0 0 {name=l87 sig_type=std_logic lab=b1}
N 3940 -590 3940 -610 {}
C {lab_pin.sym} 3940 -610 0 1 {name=l88 sig_type=std_logic lab=gb1}
N 3940 -530 3940 -420 {}
N 3940 -560 4030 -560 {}
C {lab_pin.sym} 4030 -560 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4160 -560 0 0 {name=MNB1R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4140 -560 0 0 {name=l90 sig_type=std_logic lab=b1_b}
N 4180 -590 4180 -610 {}
C {lab_pin.sym} 4180 -610 0 1 {name=l91 sig_type=std_logic lab=gb1}
N 4180 -530 4180 -460 {}
N 4180 -560 4270 -560 {}
C {lab_pin.sym} 4270 -560 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 -300 0 0 {name=MA1 L=0.5 W=1.26 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4640 -300 0 1 {name=MB1 L=0.5 W=1.26 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -160 0 0 {name=MT1 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 -300 0 0 {name=l93 sig_type=std_logic lab=ga1}
C {lab_pin.sym} 4660 -300 0 1 {name=l94 sig_type=std_logic lab=gb1}
N 4420 -330 4420 -740 {}
N 4620 -330 4620 -700 {}
N 4420 -270 4420 -230 {}
N 4620 -270 4620 -230 {}
N 4420 -230 4520 -230 {}
N 4520 -230 4620 -230 {}
N 4520 -230 4520 -190 {}
C {lab_wire.sym} 4550 -230 0 1 {name=l95 sig_type=std_logic lab=t1}
N 4420 -300 4520 -300 {}
N 4520 -300 4620 -300 {}
C {lab_pin.sym} 4520 -300 3 0 {name=l96 sig_type=std_logic lab=vss}
N 4480 -160 4460 -160 {}
N 4460 -160 4460 -60 {}
N 4520 -130 4520 -100 {}
N 4520 -100 4520 440 {}
N 4520 -160 4620 -160 {}
N 4620 -160 4620 -100 {}
N 4620 -100 4520 -100 {}
T {cell 1, 2 fingers a side} 3460 -660 0 0 0.2 0.2 {}
T {input pair's unit finger,
2 fingers of it, and as
many unit tails} 4240 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 4840 -560 0 0 {name=MNA2R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 4820 -560 0 0 {name=l97 sig_type=std_logic lab=b2}
N 4860 -590 4860 -610 {}
C {lab_pin.sym} 4860 -610 0 1 {name=l98 sig_type=std_logic lab=ga2}
N 4860 -530 4860 -460 {}
N 4860 -560 4950 -560 {}
C {lab_pin.sym} 4950 -560 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5080 -560 0 0 {name=MNA2C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 5060 -560 0 0 {name=l100 sig_type=std_logic lab=b2_b}
N 5100 -590 5100 -610 {}
C {lab_pin.sym} 5100 -610 0 1 {name=l101 sig_type=std_logic lab=ga2}
N 5100 -530 5100 -420 {}
N 5100 -560 5190 -560 {}
C {lab_pin.sym} 5190 -560 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5320 -560 0 0 {name=MNB2C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 5300 -560 0 0 {name=l103 sig_type=std_logic lab=b2}
N 5340 -590 5340 -610 {}
C {lab_pin.sym} 5340 -610 0 1 {name=l104 sig_type=std_logic lab=gb2}
N 5340 -530 5340 -420 {}
N 5340 -560 5430 -560 {}
C {lab_pin.sym} 5430 -560 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 5560 -560 0 0 {name=MNB2R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 5540 -560 0 0 {name=l106 sig_type=std_logic lab=b2_b}
N 5580 -590 5580 -610 {}
C {lab_pin.sym} 5580 -610 0 1 {name=l107 sig_type=std_logic lab=gb2}
N 5580 -530 5580 -460 {}
N 5580 -560 5670 -560 {}
C {lab_pin.sym} 5670 -560 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 -300 0 0 {name=MA2 L=0.5 W=1.26 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6040 -300 0 1 {name=MB2 L=0.5 W=1.26 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5900 -160 0 0 {name=MT2 L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5780 -300 0 0 {name=l109 sig_type=std_logic lab=ga2}
C {lab_pin.sym} 6060 -300 0 1 {name=l110 sig_type=std_logic lab=gb2}
N 5820 -330 5820 -740 {}
N 6020 -330 6020 -700 {}
N 5820 -270 5820 -230 {}
N 6020 -270 6020 -230 {}
N 5820 -230 5920 -230 {}
N 5920 -230 6020 -230 {}
N 5920 -230 5920 -190 {}
C {lab_wire.sym} 5950 -230 0 1 {name=l111 sig_type=std_logic lab=t2}
N 5820 -300 5920 -300 {}
N 5920 -300 6020 -300 {}
C {lab_pin.sym} 5920 -300 3 0 {name=l112 sig_type=std_logic lab=vss}
N 5880 -160 5860 -160 {}
N 5860 -160 5860 -60 {}
N 5920 -130 5920 -100 {}
N 5920 -100 5920 440 {}
N 5920 -160 6020 -160 {}
N 6020 -160 6020 -100 {}
N 6020 -100 5920 -100 {}
T {cell 2, 4 fingers a side} 4860 -660 0 0 0.2 0.2 {}
T {input pair's unit finger,
4 fingers of it, and as
many unit tails} 5640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 6240 -560 0 0 {name=MNAU1R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 6220 -560 0 0 {name=l113 sig_type=std_logic lab=u1}
N 6260 -590 6260 -610 {}
C {lab_pin.sym} 6260 -610 0 1 {name=l114 sig_type=std_logic lab=gau1}
N 6260 -530 6260 -460 {}
N 6260 -560 6350 -560 {}
C {lab_pin.sym} 6350 -560 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 6480 -560 0 0 {name=MNAU1C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 6460 -560 0 0 {name=l116 sig_type=std_logic lab=u1_b}
N 6500 -590 6500 -610 {}
C {lab_pin.sym} 6500 -610 0 1 {name=l117 sig_type=std_logic lab=gau1}
N 6500 -530 6500 -420 {}
N 6500 -560 6590 -560 {}
C {lab_pin.sym} 6590 -560 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 6720 -560 0 0 {name=MNBU1C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 6700 -560 0 0 {name=l119 sig_type=std_logic lab=u1}
N 6740 -590 6740 -610 {}
C {lab_pin.sym} 6740 -610 0 1 {name=l120 sig_type=std_logic lab=gbu1}
N 6740 -530 6740 -420 {}
N 6740 -560 6830 -560 {}
C {lab_pin.sym} 6830 -560 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 6960 -560 0 0 {name=MNBU1R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 6940 -560 0 0 {name=l122 sig_type=std_logic lab=u1_b}
N 6980 -590 6980 -610 {}
C {lab_pin.sym} 6980 -610 0 1 {name=l123 sig_type=std_logic lab=gbu1}
N 6980 -530 6980 -460 {}
N 6980 -560 7070 -560 {}
C {lab_pin.sym} 7070 -560 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 -300 0 0 {name=MAU1 L=0.5 W=1.26 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7440 -300 0 1 {name=MBU1 L=0.5 W=1.26 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7300 -160 0 0 {name=MTU1 L=2 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 -300 0 0 {name=l125 sig_type=std_logic lab=gau1}
C {lab_pin.sym} 7460 -300 0 1 {name=l126 sig_type=std_logic lab=gbu1}
N 7220 -330 7220 -740 {}
N 7420 -330 7420 -700 {}
N 7220 -270 7220 -230 {}
N 7420 -270 7420 -230 {}
N 7220 -230 7320 -230 {}
N 7320 -230 7420 -230 {}
N 7320 -230 7320 -190 {}
C {lab_wire.sym} 7350 -230 0 1 {name=l127 sig_type=std_logic lab=tu1}
N 7220 -300 7320 -300 {}
N 7320 -300 7420 -300 {}
C {lab_pin.sym} 7320 -300 3 0 {name=l128 sig_type=std_logic lab=vss}
N 7280 -160 7260 -160 {}
N 7260 -160 7260 -60 {}
N 7320 -130 7320 -100 {}
N 7320 -100 7320 440 {}
N 7320 -160 7420 -160 {}
N 7420 -160 7420 -100 {}
N 7420 -100 7320 -100 {}
T {cell U1, 8 fingers a side} 6260 -660 0 0 0.2 0.2 {}
T {input pair's unit finger,
8 fingers of it, and as
many unit tails} 7040 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 7640 -560 0 0 {name=MNAU2R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 7620 -560 0 0 {name=l129 sig_type=std_logic lab=b4}
N 7660 -590 7660 -610 {}
C {lab_pin.sym} 7660 -610 0 1 {name=l130 sig_type=std_logic lab=gau2}
N 7660 -530 7660 -460 {}
N 7660 -560 7750 -560 {}
C {lab_pin.sym} 7750 -560 0 1 {name=l131 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 7880 -560 0 0 {name=MNAU2C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 7860 -560 0 0 {name=l132 sig_type=std_logic lab=b4_b}
N 7900 -590 7900 -610 {}
C {lab_pin.sym} 7900 -610 0 1 {name=l133 sig_type=std_logic lab=gau2}
N 7900 -530 7900 -420 {}
N 7900 -560 7990 -560 {}
C {lab_pin.sym} 7990 -560 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 8120 -560 0 0 {name=MNBU2C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 8100 -560 0 0 {name=l135 sig_type=std_logic lab=b4}
N 8140 -590 8140 -610 {}
C {lab_pin.sym} 8140 -610 0 1 {name=l136 sig_type=std_logic lab=gbu2}
N 8140 -530 8140 -420 {}
N 8140 -560 8230 -560 {}
C {lab_pin.sym} 8230 -560 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 8360 -560 0 0 {name=MNBU2R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 8340 -560 0 0 {name=l138 sig_type=std_logic lab=b4_b}
N 8380 -590 8380 -610 {}
C {lab_pin.sym} 8380 -610 0 1 {name=l139 sig_type=std_logic lab=gbu2}
N 8380 -530 8380 -460 {}
N 8380 -560 8470 -560 {}
C {lab_pin.sym} 8470 -560 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8600 -300 0 0 {name=MAU2 L=0.5 W=1.26 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8840 -300 0 1 {name=MBU2 L=0.5 W=1.26 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8700 -160 0 0 {name=MTU2 L=2 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8580 -300 0 0 {name=l141 sig_type=std_logic lab=gau2}
C {lab_pin.sym} 8860 -300 0 1 {name=l142 sig_type=std_logic lab=gbu2}
N 8620 -330 8620 -740 {}
N 8820 -330 8820 -700 {}
N 8620 -270 8620 -230 {}
N 8820 -270 8820 -230 {}
N 8620 -230 8720 -230 {}
N 8720 -230 8820 -230 {}
N 8720 -230 8720 -190 {}
C {lab_wire.sym} 8750 -230 0 1 {name=l143 sig_type=std_logic lab=tu2}
N 8620 -300 8720 -300 {}
N 8720 -300 8820 -300 {}
C {lab_pin.sym} 8720 -300 3 0 {name=l144 sig_type=std_logic lab=vss}
N 8680 -160 8660 -160 {}
N 8660 -160 8660 -60 {}
N 8720 -130 8720 -100 {}
N 8720 -100 8720 440 {}
N 8720 -160 8820 -160 {}
N 8820 -160 8820 -100 {}
N 8820 -100 8720 -100 {}
T {cell U2, 8 fingers a side} 7660 -660 0 0 0.2 0.2 {}
T {input pair's unit finger,
8 fingers of it, and as
many unit tails} 8440 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 9040 -560 0 0 {name=MNAU3R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 9020 -560 0 0 {name=l145 sig_type=std_logic lab=u3}
N 9060 -590 9060 -610 {}
C {lab_pin.sym} 9060 -610 0 1 {name=l146 sig_type=std_logic lab=gau3}
N 9060 -530 9060 -460 {}
N 9060 -560 9150 -560 {}
C {lab_pin.sym} 9150 -560 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 9280 -560 0 0 {name=MNAU3C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 9260 -560 0 0 {name=l148 sig_type=std_logic lab=u3_b}
N 9300 -590 9300 -610 {}
C {lab_pin.sym} 9300 -610 0 1 {name=l149 sig_type=std_logic lab=gau3}
N 9300 -530 9300 -420 {}
N 9300 -560 9390 -560 {}
C {lab_pin.sym} 9390 -560 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 9520 -560 0 0 {name=MNBU3C L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 9500 -560 0 0 {name=l151 sig_type=std_logic lab=u3}
N 9540 -590 9540 -610 {}
C {lab_pin.sym} 9540 -610 0 1 {name=l152 sig_type=std_logic lab=gbu3}
N 9540 -530 9540 -420 {}
N 9540 -560 9630 -560 {}
C {lab_pin.sym} 9630 -560 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 9760 -560 0 0 {name=MNBU3R L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 9740 -560 0 0 {name=l154 sig_type=std_logic lab=u3_b}
N 9780 -590 9780 -610 {}
C {lab_pin.sym} 9780 -610 0 1 {name=l155 sig_type=std_logic lab=gbu3}
N 9780 -530 9780 -460 {}
N 9780 -560 9870 -560 {}
C {lab_pin.sym} 9870 -560 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10000 -300 0 0 {name=MAU3 L=0.5 W=1.26 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10240 -300 0 1 {name=MBU3 L=0.5 W=1.26 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 10100 -160 0 0 {name=MTU3 L=2 W=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9980 -300 0 0 {name=l157 sig_type=std_logic lab=gau3}
C {lab_pin.sym} 10260 -300 0 1 {name=l158 sig_type=std_logic lab=gbu3}
N 10020 -330 10020 -740 {}
N 10220 -330 10220 -700 {}
N 10020 -270 10020 -230 {}
N 10220 -270 10220 -230 {}
N 10020 -230 10120 -230 {}
N 10120 -230 10220 -230 {}
N 10120 -230 10120 -190 {}
C {lab_wire.sym} 10150 -230 0 1 {name=l159 sig_type=std_logic lab=tu3}
N 10020 -300 10120 -300 {}
N 10120 -300 10220 -300 {}
C {lab_pin.sym} 10120 -300 3 0 {name=l160 sig_type=std_logic lab=vss}
N 10080 -160 10060 -160 {}
N 10060 -160 10060 -60 {}
N 10120 -130 10120 -100 {}
N 10120 -100 10120 440 {}
N 10120 -160 10220 -160 {}
N 10220 -160 10220 -100 {}
N 10220 -100 10120 -100 {}
T {cell U3, 8 fingers a side} 9060 -660 0 0 0.2 0.2 {}
T {input pair's unit finger,
8 fingers of it, and as
many unit tails} 9840 -140 0 0 0.2 0.2 {}
T {native pass gates: at 0.8 V and ss_cold a regular pass gate is all but off
and leaves the cell gates floating, so every swing of the folding nodes
kicks them and the output settles for hundreds of ns} 2000 -800 0 0 0.2 0.2 {}
T {segments U1 to U3 switch on one after another as the code passes 8, 16
and 24, so every carry matches at most 15 units instead of 31} 5750 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 10920 -560 0 0 {name=MNSR L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 10900 -560 0 0 {name=l161 sig_type=std_logic lab=search_on}
N 10940 -590 10940 -610 {}
C {lab_pin.sym} 10940 -610 0 1 {name=l162 sig_type=std_logic lab=gbs}
N 10940 -530 10940 -460 {}
N 10940 -560 11030 -560 {}
C {lab_pin.sym} 11030 -560 0 1 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 11160 -560 0 0 {name=MNSC L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 11140 -560 0 0 {name=l164 sig_type=std_logic lab=search_b}
N 11180 -590 11180 -610 {}
C {lab_pin.sym} 11180 -610 0 1 {name=l165 sig_type=std_logic lab=gbs}
N 11180 -530 11180 -420 {}
N 11180 -560 11270 -560 {}
C {lab_pin.sym} 11270 -560 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 11400 -300 0 0 {name=MAS L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 11640 -300 0 1 {name=MBS L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 11500 -160 0 0 {name=MTS L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 11380 -300 0 0 {name=l167 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 11660 -300 0 1 {name=l168 sig_type=std_logic lab=gbs}
N 11420 -330 11420 -740 {}
N 11620 -330 11620 -700 {}
N 11420 -270 11420 -230 {}
N 11620 -270 11620 -230 {}
N 11420 -230 11520 -230 {}
N 11520 -230 11620 -230 {}
N 11520 -230 11520 -190 {}
C {lab_wire.sym} 11550 -230 0 1 {name=l169 sig_type=std_logic lab=ts}
N 11420 -300 11520 -300 {}
N 11520 -300 11620 -300 {}
C {lab_pin.sym} 11520 -300 3 0 {name=l170 sig_type=std_logic lab=vss}
N 11480 -160 11460 -160 {}
N 11460 -160 11460 -60 {}
N 11520 -130 11520 -100 {}
N 11520 -100 11520 440 {}
N 11520 -160 11620 -160 {}
N 11620 -160 11620 -100 {}
N 11620 -100 11520 -100 {}
T {search cell: one finger gives LSB/2
toward a lower code while the search
runs; its fold_n gate stays on vcm} 10940 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -1220 0 0 {name=MBI0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 -900 0 0 {name=MBI0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 0 -1300 0 -1250 {}
N 0 -1190 0 -1060 {}
N 0 -1060 0 -930 {}
N 0 -870 0 -820 {}
N -40 -1220 -60 -1220 {}
N -60 -1220 -60 -1060 {}
N -60 -1060 -60 -900 {}
N -60 -900 -40 -900 {}
N -80 -1060 -60 -1060 {}
N 0 -1220 100 -1220 {}
N 100 -1220 100 -1300 {}
N 0 -900 100 -900 {}
N 100 -900 100 -820 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -1220 0 0 {name=MBO0P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -900 0 0 {name=MBO0N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 -1300 300 -1250 {}
N 300 -1190 300 -1060 {}
N 300 -1060 300 -930 {}
N 300 -870 300 -820 {}
N 260 -1220 240 -1220 {}
N 240 -1220 240 -1060 {}
N 240 -1060 240 -900 {}
N 240 -900 260 -900 {}
N 300 -1060 360 -1060 {}
C {lab_pin.sym} 360 -1060 0 1 {name=l171 sig_type=std_logic lab=b0}
N 300 -1220 400 -1220 {}
N 400 -1220 400 -1300 {}
N 300 -900 400 -900 {}
N 400 -900 400 -820 {}
N 0 -1060 240 -1060 {}
C {lab_wire.sym} 120 -1060 0 0 {name=l172 sig_type=std_logic lab=b0_b}
C {sky130_fd_pr/pfet_01v8.sym} 580 -1220 0 0 {name=MBI1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 -900 0 0 {name=MBI1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 600 -1300 600 -1250 {}
N 600 -1190 600 -1060 {}
N 600 -1060 600 -930 {}
N 600 -870 600 -820 {}
N 560 -1220 540 -1220 {}
N 540 -1220 540 -1060 {}
N 540 -1060 540 -900 {}
N 540 -900 560 -900 {}
N 520 -1060 540 -1060 {}
N 600 -1220 700 -1220 {}
N 700 -1220 700 -1300 {}
N 600 -900 700 -900 {}
N 700 -900 700 -820 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -1220 0 0 {name=MBO1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 -900 0 0 {name=MBO1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 -1300 900 -1250 {}
N 900 -1190 900 -1060 {}
N 900 -1060 900 -930 {}
N 900 -870 900 -820 {}
N 860 -1220 840 -1220 {}
N 840 -1220 840 -1060 {}
N 840 -1060 840 -900 {}
N 840 -900 860 -900 {}
N 900 -1060 960 -1060 {}
C {lab_pin.sym} 960 -1060 0 1 {name=l173 sig_type=std_logic lab=b1}
N 900 -1220 1000 -1220 {}
N 1000 -1220 1000 -1300 {}
N 900 -900 1000 -900 {}
N 1000 -900 1000 -820 {}
N 600 -1060 840 -1060 {}
C {lab_wire.sym} 720 -1060 0 0 {name=l174 sig_type=std_logic lab=b1_b}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -1220 0 0 {name=MBI2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -900 0 0 {name=MBI2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1200 -1300 1200 -1250 {}
N 1200 -1190 1200 -1060 {}
N 1200 -1060 1200 -930 {}
N 1200 -870 1200 -820 {}
N 1160 -1220 1140 -1220 {}
N 1140 -1220 1140 -1060 {}
N 1140 -1060 1140 -900 {}
N 1140 -900 1160 -900 {}
N 1120 -1060 1140 -1060 {}
N 1200 -1220 1300 -1220 {}
N 1300 -1220 1300 -1300 {}
N 1200 -900 1300 -900 {}
N 1300 -900 1300 -820 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -1220 0 0 {name=MBO2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -900 0 0 {name=MBO2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1500 -1300 1500 -1250 {}
N 1500 -1190 1500 -1060 {}
N 1500 -1060 1500 -930 {}
N 1500 -870 1500 -820 {}
N 1460 -1220 1440 -1220 {}
N 1440 -1220 1440 -1060 {}
N 1440 -1060 1440 -900 {}
N 1440 -900 1460 -900 {}
N 1500 -1060 1560 -1060 {}
C {lab_pin.sym} 1560 -1060 0 1 {name=l175 sig_type=std_logic lab=b2}
N 1500 -1220 1600 -1220 {}
N 1600 -1220 1600 -1300 {}
N 1500 -900 1600 -900 {}
N 1600 -900 1600 -820 {}
N 1200 -1060 1440 -1060 {}
C {lab_wire.sym} 1320 -1060 0 0 {name=l176 sig_type=std_logic lab=b2_b}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -1220 0 0 {name=MBI3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -900 0 0 {name=MBI3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1800 -1300 1800 -1250 {}
N 1800 -1190 1800 -1060 {}
N 1800 -1060 1800 -930 {}
N 1800 -870 1800 -820 {}
N 1760 -1220 1740 -1220 {}
N 1740 -1220 1740 -1060 {}
N 1740 -1060 1740 -900 {}
N 1740 -900 1760 -900 {}
N 1720 -1060 1740 -1060 {}
N 1800 -1060 1860 -1060 {}
C {lab_pin.sym} 1860 -1060 0 1 {name=l177 sig_type=std_logic lab=b3_b}
N 1800 -1220 1900 -1220 {}
N 1900 -1220 1900 -1300 {}
N 1800 -900 1900 -900 {}
N 1900 -900 1900 -820 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -1220 0 0 {name=MBI4P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -900 0 0 {name=MBI4N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2100 -1300 2100 -1250 {}
N 2100 -1190 2100 -1060 {}
N 2100 -1060 2100 -930 {}
N 2100 -870 2100 -820 {}
N 2060 -1220 2040 -1220 {}
N 2040 -1220 2040 -1060 {}
N 2040 -1060 2040 -900 {}
N 2040 -900 2060 -900 {}
N 2020 -1060 2040 -1060 {}
N 2100 -1220 2200 -1220 {}
N 2200 -1220 2200 -1300 {}
N 2100 -900 2200 -900 {}
N 2200 -900 2200 -820 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -1220 0 0 {name=MBO4P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -900 0 0 {name=MBO4N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 -1300 2400 -1250 {}
N 2400 -1190 2400 -1060 {}
N 2400 -1060 2400 -930 {}
N 2400 -870 2400 -820 {}
N 2360 -1220 2340 -1220 {}
N 2340 -1220 2340 -1060 {}
N 2340 -1060 2340 -900 {}
N 2340 -900 2360 -900 {}
N 2400 -1060 2460 -1060 {}
C {lab_pin.sym} 2460 -1060 0 1 {name=l178 sig_type=std_logic lab=b4}
N 2400 -1220 2500 -1220 {}
N 2500 -1220 2500 -1300 {}
N 2400 -900 2500 -900 {}
N 2500 -900 2500 -820 {}
N 2100 -1060 2340 -1060 {}
C {lab_wire.sym} 2220 -1060 0 0 {name=l179 sig_type=std_logic lab=b4_b}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -1220 0 0 {name=MDU1PA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -1000 0 0 {name=MDU1NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -1220 0 1 {name=MDU1PB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -900 0 1 {name=MDU1NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2700 -1300 2700 -1250 {}
N 2940 -1300 2940 -1250 {}
N 2700 -1190 2700 -1160 {}
N 2700 -1160 2700 -1100 {}
N 2700 -1100 2700 -1030 {}
N 2940 -1190 2940 -1160 {}
N 2700 -1160 2940 -1160 {}
N 2700 -970 2700 -950 {}
N 2700 -950 2940 -950 {}
N 2940 -950 2940 -930 {}
N 2940 -870 2940 -820 {}
C {lab_wire.sym} 2820 -950 0 0 {name=l180 sig_type=std_logic lab=du1_mid}
N 2700 -1100 2760 -1100 {}
C {lab_pin.sym} 2760 -1100 0 1 {name=l181 sig_type=std_logic lab=u1}
N 2660 -1220 2640 -1220 {}
N 2640 -1220 2640 -1060 {}
N 2640 -1060 2640 -1000 {}
N 2640 -1000 2660 -1000 {}
N 2620 -1060 2640 -1060 {}
C {lab_pin.sym} 2620 -1060 0 0 {name=l182 sig_type=std_logic lab=b3_b}
N 2980 -1220 3000 -1220 {}
N 3000 -1220 3000 -1060 {}
N 3000 -1060 3000 -900 {}
N 3000 -900 2980 -900 {}
N 3000 -1060 3020 -1060 {}
C {lab_pin.sym} 3020 -1060 0 1 {name=l183 sig_type=std_logic lab=b4_b}
N 2700 -1220 2800 -1220 {}
N 2800 -1220 2800 -1300 {}
N 2700 -1000 2800 -1000 {}
C {lab_pin.sym} 2800 -1000 0 1 {name=l184 sig_type=std_logic lab=vss}
N 2940 -1220 2840 -1220 {}
C {lab_pin.sym} 2840 -1220 0 0 {name=l185 sig_type=std_logic lab=vdd}
N 2940 -900 2840 -900 {}
N 2840 -900 2840 -820 {}
T {u1 = bit 3 or bit 4,
code 8 and up} 2710 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -1220 0 0 {name=MDU1BP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3220 -900 0 0 {name=MDU1BN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3240 -1300 3240 -1250 {}
N 3240 -1190 3240 -1060 {}
N 3240 -1060 3240 -930 {}
N 3240 -870 3240 -820 {}
N 3200 -1220 3180 -1220 {}
N 3180 -1220 3180 -1060 {}
N 3180 -1060 3180 -900 {}
N 3180 -900 3200 -900 {}
N 3160 -1060 3180 -1060 {}
C {lab_pin.sym} 3160 -1060 0 0 {name=l186 sig_type=std_logic lab=u1}
N 3240 -1060 3300 -1060 {}
C {lab_pin.sym} 3300 -1060 0 1 {name=l187 sig_type=std_logic lab=u1_b}
N 3240 -1220 3340 -1220 {}
N 3340 -1220 3340 -1300 {}
N 3240 -900 3340 -900 {}
N 3340 -900 3340 -820 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -1100 0 0 {name=MDU3PA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3520 -900 0 0 {name=MDU3NA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -1220 0 1 {name=MDU3PB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -900 0 1 {name=MDU3NB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3780 -1300 3780 -1250 {}
N 3780 -1190 3780 -1160 {}
N 3780 -1160 3540 -1160 {}
N 3540 -1160 3540 -1130 {}
C {lab_wire.sym} 3660 -1160 0 0 {name=l188 sig_type=std_logic lab=du3_mid}
N 3540 -1070 3540 -1000 {}
N 3540 -1000 3540 -960 {}
N 3540 -960 3540 -930 {}
N 3540 -960 3780 -960 {}
N 3780 -960 3780 -930 {}
N 3540 -870 3540 -820 {}
N 3780 -870 3780 -820 {}
N 3540 -1000 3600 -1000 {}
C {lab_pin.sym} 3600 -1000 0 1 {name=l189 sig_type=std_logic lab=u3}
N 3500 -1100 3480 -1100 {}
N 3480 -1100 3480 -1000 {}
N 3480 -1000 3480 -900 {}
N 3480 -900 3500 -900 {}
N 3460 -1000 3480 -1000 {}
C {lab_pin.sym} 3460 -1000 0 0 {name=l190 sig_type=std_logic lab=b3_b}
N 3820 -1220 3840 -1220 {}
N 3840 -1220 3840 -1060 {}
N 3840 -1060 3840 -900 {}
N 3840 -900 3820 -900 {}
N 3840 -1060 3860 -1060 {}
C {lab_pin.sym} 3860 -1060 0 1 {name=l191 sig_type=std_logic lab=b4_b}
N 3540 -1100 3640 -1100 {}
C {lab_pin.sym} 3640 -1100 0 1 {name=l192 sig_type=std_logic lab=vdd}
N 3540 -900 3640 -900 {}
N 3640 -900 3640 -820 {}
N 3780 -1220 3680 -1220 {}
N 3680 -1220 3680 -1300 {}
N 3780 -900 3680 -900 {}
N 3680 -900 3680 -820 {}
T {u3 = bit 3 and bit 4,
code 24 and up} 3550 -1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4060 -1220 0 0 {name=MDU3BP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4060 -900 0 0 {name=MDU3BN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4080 -1300 4080 -1250 {}
N 4080 -1190 4080 -1060 {}
N 4080 -1060 4080 -930 {}
N 4080 -870 4080 -820 {}
N 4040 -1220 4020 -1220 {}
N 4020 -1220 4020 -1060 {}
N 4020 -1060 4020 -900 {}
N 4020 -900 4040 -900 {}
N 4000 -1060 4020 -1060 {}
C {lab_pin.sym} 4000 -1060 0 0 {name=l193 sig_type=std_logic lab=u3}
N 4080 -1060 4140 -1060 {}
C {lab_pin.sym} 4140 -1060 0 1 {name=l194 sig_type=std_logic lab=u3_b}
N 4080 -1220 4180 -1220 {}
N 4180 -1220 4180 -1300 {}
N 4080 -900 4180 -900 {}
N 4180 -900 4180 -820 {}
C {sky130_fd_pr/pfet_01v8.sym} 4360 -1220 0 0 {name=MSIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4360 -900 0 0 {name=MSIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4380 -1300 4380 -1250 {}
N 4380 -1190 4380 -1060 {}
N 4380 -1060 4380 -930 {}
N 4380 -870 4380 -820 {}
N 4340 -1220 4320 -1220 {}
N 4320 -1220 4320 -1060 {}
N 4320 -1060 4320 -900 {}
N 4320 -900 4340 -900 {}
N 4300 -1060 4320 -1060 {}
N 4380 -1220 4480 -1220 {}
N 4480 -1220 4480 -1300 {}
N 4380 -900 4480 -900 {}
N 4480 -900 4480 -820 {}
C {sky130_fd_pr/pfet_01v8.sym} 4660 -1220 0 0 {name=MSOP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4660 -900 0 0 {name=MSON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4680 -1300 4680 -1250 {}
N 4680 -1190 4680 -1060 {}
N 4680 -1060 4680 -930 {}
N 4680 -870 4680 -820 {}
N 4640 -1220 4620 -1220 {}
N 4620 -1220 4620 -1060 {}
N 4620 -1060 4620 -900 {}
N 4620 -900 4640 -900 {}
N 4680 -1060 4740 -1060 {}
C {lab_pin.sym} 4740 -1060 0 1 {name=l195 sig_type=std_logic lab=search_on}
N 4680 -1220 4780 -1220 {}
N 4780 -1220 4780 -1300 {}
N 4680 -900 4780 -900 {}
N 4780 -900 4780 -820 {}
N 4380 -1060 4620 -1060 {}
C {lab_wire.sym} 4500 -1060 0 0 {name=l196 sig_type=std_logic lab=search_b}
C {sky130_fd_pr/pfet_01v8.sym} 4960 -1220 0 0 {name=MPDP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4960 -900 0 0 {name=MPDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 4980 -1300 4980 -1250 {}
N 4980 -1190 4980 -1060 {}
N 4980 -1060 4980 -930 {}
N 4980 -870 4980 -820 {}
N 4940 -1220 4920 -1220 {}
N 4920 -1220 4920 -900 {}
N 4920 -900 4940 -900 {}
N 4880 -1060 4920 -1060 {}
N 4980 -1060 5040 -1060 {}
C {lab_pin.sym} 5040 -1060 0 1 {name=l197 sig_type=std_logic lab=pd_b}
N 4980 -1220 5080 -1220 {}
N 5080 -1220 5080 -1300 {}
N 4980 -900 5080 -900 {}
N 5080 -900 5080 -820 {}
T {pd inverter} 4990 -1170 0 0 0.2 0.2 {}
T {bit buffers and thermometer decoder, logic of minimum size} 0 -1400 0 0 0.2 0.2 {}
C {iopin.sym} -400 -1300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 440 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -420 0 0 {name=p3 lab=vcm}
C {ipin.sym} 4880 -1060 0 0 {name=p4 lab=pd}
C {iopin.sym} 11900 -700 0 0 {name=p5 lab=fold_p}
C {iopin.sym} 11900 -740 0 0 {name=p6 lab=fold_n}
C {ipin.sym} 1900 -60 0 0 {name=p7 lab=vbn}
C {ipin.sym} 2020 -1060 0 0 {name=p8 lab=code4}
C {ipin.sym} 1720 -1060 0 0 {name=p9 lab=code3}
C {ipin.sym} 1120 -1060 0 0 {name=p10 lab=code2}
C {ipin.sym} 520 -1060 0 0 {name=p11 lab=code1}
C {ipin.sym} -80 -1060 0 0 {name=p12 lab=code0}
C {ipin.sym} 4300 -1060 0 0 {name=p13 lab=search}
