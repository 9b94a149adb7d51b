# Switched-capacitor network and phase generator
cell pga_sc

port vdd inout
port vss inout
port inp in
port inn in
port vcm in
port clk in
port pd in
port g1 in
port g0 in
port trim_mode in
port out_reset in
port xp inout
port xn inout
port outp inout
port outn inout

# Build logic gates from transistors
# Every logic PMOS is 0.25 um long, because at 0.15 um one leaks 4 to 50 nA at ff_hot.
proc inverter {name in out note {wn 0.42} {wp 1} {ln 0.15} {lp 0.25}} {
    dev nfet_01v8 M${name}_n [list D $out G $in S vss B vss] [list W $wn L $ln] $note
    dev pfet_01v8 M${name}_p [list D $out G $in S vdd B vdd] [list W $wp L $lp] $note
}
proc nand2 {name a b out note} {
    dev nfet_01v8 M${name}_na [list D $out G $a S ${name}_mid B vss] {W 0.84 L 0.15} $note
    dev nfet_01v8 M${name}_nb [list D ${name}_mid G $b S vss B vss] {W 0.84 L 0.15} $note
    dev pfet_01v8 M${name}_pa [list D $out G $a S vdd B vdd] {W 1 L 0.25} $note
    dev pfet_01v8 M${name}_pb [list D $out G $b S vdd B vdd] {W 1 L 0.25} $note
}
proc nor2 {name a b out note} {
    dev nfet_01v8 M${name}_na [list D $out G $a S vss B vss] {W 0.42 L 0.15} $note
    dev nfet_01v8 M${name}_nb [list D $out G $b S vss B vss] {W 0.42 L 0.15} $note
    dev pfet_01v8 M${name}_pa [list D ${name}_mid G $a S vdd B vdd] {W 2 L 0.25} $note
    dev pfet_01v8 M${name}_pb [list D $out G $b S ${name}_mid B vdd] {W 2 L 0.25} $note
}
proc pass_gate {name a b on off note} {
    dev nfet_01v8 M${name}_n [list D $a G $on S $b B vss] {W 0.42 L 0.15} $note
    dev pfet_01v8 M${name}_p [list D $a G $off S $b B vdd] {W 0.42 L 0.25} $note
}
proc delay_chain {name in out stages length note} {
    set node $in
    for {set i 1} {$i <= $stages} {incr i} {
        set next [expr {$i == $stages ? $out : "${name}_$i"}]
        inverter ${name}$i $node $next $note 0.42 0.42 $length $length
        set node $next
    }
}

# Build the analog switch
# At ss_cold and 0.8 to 0.85 V an LVT NMOS conducts only 30 to 110 kOhm um and the native
# device 2.2 kOhm um, so the NMOS is native and the LVT PMOS helps towards 1.05 V.
proc analog_switch {name a b on off note} {
    dev nfet_03v3_nvt M${name}_n [list D $a G $on S $b B vss] {W 1.6 L 0.5} $note
    dev pfet_01v8_lvt M${name}_p [list D $a G $off S $b B vdd] {W 1 L 0.35} $note
}

# Gate the clock with pd and trim_mode
inverter clkin clk clk_b "clock input"
nor2 run pd trim_mode run "run unless pd or trim"
inverter halt run halt "halt"
nor2 gate clk_b halt clk_gated "clk gated by run"
inverter gateb clk_gated clk_gated_b "gated clk, inverted"

# Make the non-overlapping phases
nor2 early clk_gated p2_late p1e_x "p1e: low on clk rise, high after p2 ends"
nor2 late p1e_x p1e_late p1_x_b "p1: p1e stretched on its fall"
inverter p1x p1_x_b p1_x "p1"
nor2 amp clk_gated_b p1_late p2_x "p2: high after p1 ends"
delay_chain dearly p1e_x p1e_late 4 0.8 "p1e to p1, 2 ns at tt"
delay_chain dp1 p1_x p1_late 4 1.35 "non-overlap, p1 fall to p2 rise"
delay_chain dp2 p2_x p2_late 4 1.3 "non-overlap, p2 fall to p1e rise"

# Drive S1
# The dummies are driven one stage after S1, once it is open, so that they take their charge from xp.
inverter s1a p1e_x s1_drive_b "S1 drive"
inverter s1b s1_drive_b p1e "S1 gates"
inverter dum p1e dummy_gate "S1 dummies, after S1 opens"

# Drive S_fr and S_fo
inverter frb p1_x p1_b "S_fr drive"
inverter fr p1_b p1 "S_fr drive"
inverter fob p2_x p2_b "S_fo drive"
inverter fo p2_b p2 "S_fo drive"

# Drive S_or from p1, or from out_reset in trim mode
inverter trimin trim_mode trim_b "trim input"
nor2 tact trim_b pd trim_active "trim and not pd"
inverter tactb trim_active trim_active_b "not trim"
nand2 orext out_reset trim_active reset_trim "out_reset in trim"
nand2 orphase p1_x trim_active_b reset_phase "p1 otherwise"
nand2 ormux reset_trim reset_phase reset_x "S_or select"
inverter orb reset_x reset_b "S_or drive"
inverter or reset_b reset "S_or drive"

# Retime the gain at the start of p1
# The flip-flops load on the rise of p1e, the falling edge of clk plus the non-overlap, so that
# the groups change only after S1 holds the summing nodes and after the ADC has sampled.
inverter fclk p1e fclk "flip-flop clock, high in p2"
inverter fclkb fclk fclk_b "flip-flop clock"
foreach bit {g1 g0} {
    inverter ${bit}in $bit ${bit}_b "gain input"
    pass_gate ${bit}mt ${bit}_b ${bit}_master fclk fclk_b "master, open in p2"
    inverter ${bit}m ${bit}_master ${bit}_master_b "master"
    inverter ${bit}mf ${bit}_master_b ${bit}_master_fb "master keeper"
    pass_gate ${bit}mft ${bit}_master_fb ${bit}_master fclk_b fclk "master keeper, closes at p1e rise"
    pass_gate ${bit}st ${bit}_master_b ${bit}_slave fclk_b fclk "slave, open in p1"
    inverter ${bit}s ${bit}_slave ${bit}_q_b "slave"
    inverter ${bit}sf ${bit}_q_b ${bit}_q "slave keeper and output"
    pass_gate ${bit}sft ${bit}_q ${bit}_slave fclk fclk_b "slave keeper"
}

# Decode the groups, 11 acts as 10
nor2 gany g1_q g0_q gain_one "gain 1"
nor2 selb gain_one trim_mode sel_b "group B at gains 2 and 4"
nor2 selc g1_q_b trim_mode sel_c "group C at gain 4"
inverter selab trim_b sel_a_b "group A unless trim"
inverter selbb sel_b sel_b_b "group B drive"
inverter selcb sel_c sel_c_b "group C drive"

# Place the input groups, Cf and their switches on each side
foreach side {p n} {
    set x x$side
    set in in$side
    set f f$side
    set out [expr {$side eq "p" ? "outn" : "outp"}]

    dev cap_mim_m3_1 Ca$side [list c0 $x c1 plate_a$side] {W 11.03 L 11.03} "Cu 250 fF, group A"
    dev cap_mim_m3_1 Cb$side [list c0 $x c1 plate_b$side] {W 11.03 L 11.03} "Cu, group B"
    dev cap_mim_m3_1 Cc1$side [list c0 $x c1 plate_c$side] {W 11.03 L 11.03} "Cu, group C"
    dev cap_mim_m3_1 Cc2$side [list c0 $x c1 plate_c$side] {W 11.03 L 11.03} "Cu, group C"
    dev cap_mim_m3_1 Cf$side [list c0 $x c1 $f] {W 11.03 L 11.03} "Cf = Cu"

    analog_switch sain$side plate_a$side $in trim_b sel_a_b "group A to input, 1.7 kOhm worst at ss_cold"
    analog_switch sacm$side plate_a$side vcm sel_a_b trim_b "group A to vcm"
    analog_switch sbin$side plate_b$side $in sel_b sel_b_b "group B to input"
    analog_switch sbcm$side plate_b$side vcm sel_b_b sel_b "group B to vcm"
    analog_switch scin$side plate_c$side $in sel_c sel_c_b "group C to input, 0.85 ns with 2 Cu"
    analog_switch sccm$side plate_c$side vcm sel_c_b sel_c "group C to vcm"

    # S1 sees only vcm, where the PMOS adds no conductance but its LVT threshold mismatch
    # would set the injection offset, so S1 is the native device alone.
    dev nfet_03v3_nvt Ms1$side [list D $x G p1e S vcm B vss] {W 1.6 L 0.5} "S1, 1.4 kOhm at 0.8 V and ss_cold"
    dev nfet_03v3_nvt Ms1d$side [list D $x G dummy_gate S $x B vss] {W 0.8 L 0.5} "S1 dummy, half size"

    analog_switch sfr$side $f vcm p1 p1_b "S_fr"
    analog_switch sfo$side $f $out p2 p2_b "S_fo, crossed for negative feedback"
}

# Short the outputs
analog_switch sor outp outn reset reset_b "S_or"

# Add wire estimates
foreach net {xp xn} { wire $net 5 }
foreach net {fp fn plate_ap plate_an plate_bp plate_bn plate_cp plate_cn} { wire $net 3 }
foreach net {p1e dummy_gate p1 p1_b p2 p2_b reset reset_b} { wire $net 8 }
foreach net {trim_b sel_a_b sel_b sel_b_b sel_c sel_c_b} { wire $net 8 }
