# Trim DAC schematic writer

set here [file dirname [file normalize [info script]]]
set cell_dir [file normalize [file join $here .. cells]]
if {[llength $argv]} { set cell_dir [lindex $argv 0] }
set lines {}
set ports {}
set label_count 0

# Rails, buses and rows
set rail_vdd -1300
set rail_mid -820
set rail_vss 440
set bus_fold_n -740
set bus_fold_p -700
set bus_vref -460
set bus_vcm -420
set bus_vbn -60
set row_pass -560
set row_pair -300
set row_tail -160
set row_top -1220
set row_series -1100
set row_stack -1000
set row_bottom -900
set logic_node -1060
set left -400

proc emit {line} { lappend ::lines $line }
proc wire {x1 y1 x2 y2} { emit "N $x1 $y1 $x2 $y2 {}" }
proc note {text x y {flip 0}} { emit "T {$text} $x $y 0 $flip 0.2 0.2 {}" }
proc label {x y net {flip 0} {rot 0}} {
    emit "C {lab_pin.sym} $x $y $rot $flip {name=l[incr ::label_count] sig_type=std_logic lab=$net}"
}
proc name_wire {x y net} {
    emit "C {lab_wire.sym} $x $y 0 0 {name=l[incr ::label_count] sig_type=std_logic lab=$net}"
}
proc name_wire_right {x y net} {
    emit "C {lab_wire.sym} $x $y 0 1 {name=l[incr ::label_count] sig_type=std_logic lab=$net}"
}
proc port {kind x y net index {flip 0} {rot 0}} {
    dict set ::ports $index "C {$kind.sym} $x $y $rot $flip {name=p$index lab=$net}"
}

# Place a MOS device by the x of its drain-source column
proc mos {model name column y flip W L {mult 1}} {
    set x [expr {$flip ? $column + 20 : $column - 20}]
    emit "C {sky130_fd_pr/$model.sym} $x $y 0 $flip {name=$name L=$L W=$W nf=1 mult=$mult model=$model spiceprefix=X}"
}
proc resistor {name x y} {
    emit "C {sky130_fd_pr/res_high_po_0p35.sym} $x $y 0 0 {name=$name W=0.35 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}"
}

# Tie a body to its rail through the gap in the device's text
proc body_to_rail {column y rail flip} {
    set end [expr {$flip ? $column - 100 : $column + 100}]
    wire $column $y $end $y
    wire $end $y $end $rail
}
proc body_label {column y net flip {length 100}} {
    set end [expr {$flip ? $column - $length : $column + $length}]
    wire $column $y $end $y
    label $end $y $net [expr {!$flip}]
}

# Logic: an inverter in one column, input on the gate line, output node
# half-way between the devices
proc inverter {name column in out {in_label 1} {out_label 1}} {
    global row_top row_bottom rail_vdd rail_mid logic_node
    mos pfet_01v8 M${name}P $column $row_top 0 0.84 0.15
    mos nfet_01v8 M${name}N $column $row_bottom 0 0.42 0.15
    wire $column $rail_vdd $column [expr {$row_top - 30}]
    wire $column [expr {$row_top + 30}] $column $logic_node
    wire $column $logic_node $column [expr {$row_bottom - 30}]
    wire $column [expr {$row_bottom + 30}] $column $rail_mid
    set gate [expr {$column - 60}]
    wire [expr {$column - 40}] $row_top $gate $row_top
    wire $gate $row_top $gate $logic_node
    wire $gate $logic_node $gate $row_bottom
    wire $gate $row_bottom [expr {$column - 40}] $row_bottom
    if {$in_label} {
        wire [expr {$gate - 20}] $logic_node $gate $logic_node
        if {$in in $::inputs} {
            port ipin [expr {$gate - 20}] $logic_node $in [dict get $::inputs $in]
        } else {
            label [expr {$gate - 20}] $logic_node $in
        }
    }
    if {$out_label} {
        wire $column $logic_node [expr {$column + 60}] $logic_node
        label [expr {$column + 60}] $logic_node $out 1
    }
    body_to_rail $column $row_top $rail_vdd 0
    body_to_rail $column $row_bottom $rail_mid 0
}

# Two inverters in a row, wired in between
proc buffer {first second column in middle out} {
    global logic_node
    inverter $first $column $in $middle 1 0
    inverter $second [expr {$column + 300}] $middle $out 0 1
    wire $column $logic_node [expr {$column + 240}] $logic_node
    name_wire [expr {$column + 120}] $logic_node $middle
}

# Gate column of the left-hand pair, between its upper and lower devices,
# with the input tapped at the given height
proc left_gate {column upper lower tap net} {
    set gate [expr {$column - 60}]
    wire [expr {$column - 40}] $upper $gate $upper
    wire $gate $upper $gate $tap
    wire $gate $tap $gate $lower
    wire $gate $lower [expr {$column - 40}] $lower
    wire [expr {$gate - 20}] $tap $gate $tap
    label [expr {$gate - 20}] $tap $net
}

# Gate column of the right-hand pair, from the top PMOS to the bottom NMOS
proc right_gate {right net} {
    global row_top row_bottom
    set gate [expr {$right + 60}]
    wire [expr {$right + 40}] $row_top $gate $row_top
    wire $gate $row_top $gate -1060
    wire $gate -1060 $gate $row_bottom
    wire $gate $row_bottom [expr {$right + 40}] $row_bottom
    wire $gate -1060 [expr {$gate + 20}] -1060
    label [expr {$gate + 20}] -1060 $net 1
}

# NAND: input a on the left column with the output node, input b on the
# mirrored right column with the lower NMOS
proc nand {name column a b out} {
    global row_top row_stack row_bottom rail_vdd rail_mid
    set right [expr {$column + 240}]
    set mid [string tolower $name]_mid
    mos pfet_01v8 M${name}PA $column $row_top 0 0.84 0.15
    mos nfet_01v8 M${name}NA $column $row_stack 0 0.84 0.15
    mos pfet_01v8 M${name}PB $right $row_top 1 0.84 0.15
    mos nfet_01v8 M${name}NB $right $row_bottom 1 0.84 0.15
    wire $column $rail_vdd $column [expr {$row_top - 30}]
    wire $right $rail_vdd $right [expr {$row_top - 30}]
    wire $column [expr {$row_top + 30}] $column -1160
    wire $column -1160 $column -1100
    wire $column -1100 $column [expr {$row_stack - 30}]
    wire $right [expr {$row_top + 30}] $right -1160
    wire $column -1160 $right -1160
    wire $column [expr {$row_stack + 30}] $column -950
    wire $column -950 $right -950
    wire $right -950 $right [expr {$row_bottom - 30}]
    wire $right [expr {$row_bottom + 30}] $right $rail_mid
    name_wire [expr {$column + 120}] -950 $mid
    wire $column -1100 [expr {$column + 60}] -1100
    label [expr {$column + 60}] -1100 $out 1
    left_gate $column $row_top $row_stack -1060 $a
    right_gate $right $b
    body_to_rail $column $row_top $rail_vdd 0
    body_label $column $row_stack vss 0
    body_label $right $row_top vdd 1
    body_to_rail $right $row_bottom $rail_mid 1
}

# NOR: input a on the left column with the lower PMOS and the output node,
# input b on the mirrored right column with the upper PMOS
proc nor {name column a b out} {
    global row_top row_series row_bottom rail_vdd rail_mid
    set right [expr {$column + 240}]
    set mid [string tolower $name]_mid
    mos pfet_01v8 M${name}PA $column $row_series 0 1.68 0.15
    mos nfet_01v8 M${name}NA $column $row_bottom 0 0.42 0.15
    mos pfet_01v8 M${name}PB $right $row_top 1 1.68 0.15
    mos nfet_01v8 M${name}NB $right $row_bottom 1 0.42 0.15
    wire $right $rail_vdd $right [expr {$row_top - 30}]
    wire $right [expr {$row_top + 30}] $right -1160
    wire $right -1160 $column -1160
    wire $column -1160 $column [expr {$row_series - 30}]
    name_wire [expr {$column + 120}] -1160 $mid
    wire $column [expr {$row_series + 30}] $column -1000
    wire $column -1000 $column -960
    wire $column -960 $column [expr {$row_bottom - 30}]
    wire $column -960 $right -960
    wire $right -960 $right [expr {$row_bottom - 30}]
    wire $column [expr {$row_bottom + 30}] $column $rail_mid
    wire $right [expr {$row_bottom + 30}] $right $rail_mid
    wire $column -1000 [expr {$column + 60}] -1000
    label [expr {$column + 60}] -1000 $out 1
    left_gate $column $row_series $row_bottom -1000 $a
    right_gate $right $b
    body_label $column $row_series vdd 0
    body_to_rail $column $row_bottom $rail_mid 0
    body_to_rail $right $row_top $rail_vdd 1
    body_to_rail $right $row_bottom $rail_mid 1
}

# Pass gate from a reference bus to a cell gate node
proc pass_gate {name column from to on} {
    global row_pass bus_vref bus_vcm
    mos nfet_03v3_nvt MN$name $column $row_pass 0 1 0.5
    label [expr {$column - 40}] $row_pass $on
    wire $column [expr {$row_pass - 30}] $column [expr {$row_pass - 50}]
    label $column [expr {$row_pass - 50}] $to 1
    set bus [expr {$from eq "vref" ? $bus_vref : $bus_vcm}]
    wire $column [expr {$row_pass + 30}] $column $bus
    body_label $column $row_pass vss 0 90
}

# Differential cell: the input pair's unit finger and its unit tail
proc pair {suffix x0 gate_a gate_b fingers tail} {
    global row_pair row_tail bus_fold_n bus_fold_p bus_vbn rail_vss
    set a [expr {$x0 + 1020}]
    set b [expr {$x0 + 1220}]
    set t [expr {$x0 + 1120}]
    mos nfet_01v8_lvt MA$suffix $a $row_pair 0 1.26 0.5 $fingers
    mos nfet_01v8_lvt MB$suffix $b $row_pair 1 1.26 0.5 $fingers
    mos nfet_01v8 MT$suffix $t $row_tail 0 4 2 $fingers
    label [expr {$a - 40}] $row_pair $gate_a
    label [expr {$b + 40}] $row_pair $gate_b 1
    wire $a [expr {$row_pair - 30}] $a $bus_fold_n
    wire $b [expr {$row_pair - 30}] $b $bus_fold_p
    wire $a [expr {$row_pair + 30}] $a -230
    wire $b [expr {$row_pair + 30}] $b -230
    wire $a -230 $t -230
    wire $t -230 $b -230
    wire $t -230 $t [expr {$row_tail - 30}]
    name_wire_right [expr {$t + 30}] -230 $tail
    wire $a $row_pair $t $row_pair
    wire $t $row_pair $b $row_pair
    label $t $row_pair vss 0 3
    wire [expr {$t - 40}] $row_tail [expr {$t - 60}] $row_tail
    wire [expr {$t - 60}] $row_tail [expr {$t - 60}] $bus_vbn
    wire $t [expr {$row_tail + 30}] $t -100
    wire $t -100 $t $rail_vss
    wire $t $row_tail [expr {$t + 100}] $row_tail
    wire [expr {$t + 100}] $row_tail [expr {$t + 100}] -100
    wire [expr {$t + 100}] -100 $t -100
}

# DAC cell: on high steers the fold_p device harder, lowering outp - outn
proc dac_cell {name x0 fingers on on_b} {
    set net [string tolower $name]
    pass_gate A${name}R [expr {$x0 + 60}] vref ga$net $on
    pass_gate A${name}C [expr {$x0 + 300}] vcm ga$net $on_b
    pass_gate B${name}C [expr {$x0 + 540}] vcm gb$net $on
    pass_gate B${name}R [expr {$x0 + 780}] vref gb$net $on_b
    pair $name $x0 ga$net gb$net $fingers t$net
    set units [expr {$fingers == 1 ? "1 finger" : "$fingers fingers"}]
    note "cell $name, $units a side" [expr {$x0 + 60}] -660
    note "input pair's unit finger,\n$units of it, and as\nmany unit tails" [expr {$x0 + 840}] -140
}

# Primary inputs and their port numbers
set inputs {code4 8 code3 9 code2 10 code1 11 code0 12 search 13}

# Header
emit "v {xschem version=3.4.5 file_version=1.2}"
emit "G {}"
emit "K {}"
emit "V {}"
emit "S {}"
emit "E {}"
emit "T {pga_trimdac: 5-bit trim DAC at the folding nodes, typed out by tools/gen_trimdac.tcl, edit the script, not this file} $left -1480 0 0 0.5 0.5 {}"

# Ports and rails; the logic's vss rail joins the bottom one at the left
port iopin $left $rail_vdd vdd 1 1
port iopin $left $rail_vss vss 2 1
port ipin [expr {$left + 100}] $bus_vcm vcm 3
port ipin 1900 $bus_vbn vbn 7
set right_end 11800
wire $left $rail_vdd $right_end $rail_vdd
wire $left $rail_vss $right_end $rail_vss
wire $left $rail_mid 5700 $rail_mid
wire $left $rail_mid $left $rail_vss
wire [expr {$left + 100}] $bus_vcm $right_end $bus_vcm
wire 1900 $bus_vbn $right_end $bus_vbn
wire 1900 $bus_vref $right_end $bus_vref
label 1900 $bus_vref vref
wire 1900 $bus_fold_n [expr {$right_end + 100}] $bus_fold_n
wire 1900 $bus_fold_p [expr {$right_end + 100}] $bus_fold_p
port iopin [expr {$right_end + 100}] $bus_fold_p fold_p 5
port iopin [expr {$right_end + 100}] $bus_fold_n fold_n 6

# Reference divider, vref = vcm * 47/48
# The top leg of nine units, three strings of three in parallel, equals one
# unit with a third of its mismatch: dV scales every step of the DAC, so its
# error would add up over all 31 of them
note "top leg, 3 x 3 units,\ndV = vcm/48 = 16.7 mV;\nthree strings cut the\nmismatch of dV, which\nscales all 31 steps" -300 -620
foreach string {1 2 3} {
    set x [expr {-200 + 180 * $string}]
    set previous $bus_vcm
    foreach unit {1 2 3} {
        set y [expr {-420 + 80 * $unit}]
        resistor RT$string$unit $x $y
        wire $x $previous $x [expr {$y - 30}]
        wire [expr {$x - 20}] $y [expr {$x - 40}] $y
        set previous [expr {$y + 30}]
    }
    wire [expr {$x - 40}] -340 [expr {$x - 40}] $rail_vss
    wire $x $previous $x [expr {$previous + 20}]
    label $x [expr {$previous + 20}] vref 1
    if {$string == 1} {
        name_wire_right $x -300 top1_1
        name_wire_right $x -220 top1_2
    } else {
        name_wire_right $x -300 top${string}_1
        name_wire_right $x -220 top${string}_2
    }
}
note "47 units below the tap, equal to the top one;\ncolumns joined by their end labels" 520 -620
set unit 0
for {set column 0} {$column < 6} {incr column} {
    set x [expr {560 + 180 * $column}]
    set first [expr {$unit + 1}]
    set top [expr {$column == 0 ? "vref" : "div$unit"}]
    wire $x -390 $x -370
    label $x -390 $top 1
    for {set row 0} {$row < 8 && $unit < 47} {incr row} {
        incr unit
        set y [expr {-340 + 80 * $row}]
        resistor RB$unit $x $y
        if {$row > 0} {
            wire $x [expr {$y - 50}] $x [expr {$y - 30}]
            if {$unit > $first} { name_wire_right $x [expr {$y - 40}] div[expr {$unit - 1}] }
        }
        wire [expr {$x - 20}] $y [expr {$x - 40}] $y
        set bottom [expr {$y + 30}]
    }
    wire [expr {$x - 40}] -340 [expr {$x - 40}] $rail_vss
    if {$unit < 47} {
        wire $x $bottom $x [expr {$bottom + 20}]
        label $x [expr {$bottom + 20}] div$unit 1
    }
}

# Foot switch
set x [expr {560 + 180 * 6}]
wire [expr {$x - 180}] $bottom [expr {$x - 180}] 200
wire [expr {$x - 180}] 200 $x 200
wire $x 200 $x 250
name_wire [expr {$x - 90}] 200 foot
mos nfet_01v8 MFOOT $x 280 0 2 0.15
label [expr {$x - 40}] 280 pd_b
wire $x 310 $x $rail_vss
wire $x 280 [expr {$x + 100}] 280
wire [expr {$x + 100}] 280 [expr {$x + 100}] 340
wire [expr {$x + 100}] 340 $x 340
note "opens the divider in\npower-down, Ron far\nunder one unit" [expr {$x + 20}] 360

# Cells 0 to 2, binary; segments U1 to U3 of 8 fingers each switch on one
# after another as the code passes 8, 16 and 24, so every carry matches at
# most 15 units against each other instead of 31 at the 15 to 16 step
set x0 2000
foreach {name fingers on on_b} {0 1 b0 b0_b 1 2 b1 b1_b 2 4 b2 b2_b U1 8 u1 u1_b U2 8 b4 b4_b U3 8 u3 u3_b} {
    dac_cell $name $x0 $fingers $on $on_b
    incr x0 1400
}
note "native pass gates: at 0.8 V and ss_cold a regular pass gate is all but off\nand leaves the cell gates floating, so every swing of the folding nodes\nkicks them and the output settles for hundreds of ns" 2000 -800
note "segments U1 to U3 switch on one after another as the code passes 8, 16\nand 24, so every carry matches at most 15 units instead of 31" 5750 -800

# Search cell: half an LSB toward a lower code while the search runs
pass_gate SR [expr {$x0 + 540}] vref gbs search_on
pass_gate SC [expr {$x0 + 780}] vcm gbs search_b
pair S $x0 vcm gbs 1 ts
note "search cell: one finger gives LSB/2\ntoward a lower code while the search\nruns; its fold_n gate stays on vcm" [expr {$x0 + 540}] -660

# Decoder and buffers, logic of minimum size
set column 0
foreach {first second in out} {BI0 BO0 code0 b0 BI1 BO1 code1 b1 BI2 BO2 code2 b2} {
    buffer $first $second $column $in [string range $out 0 1]_b $out
    incr column 600
}
inverter BI3 $column code3 b3_b
incr column 300
buffer BI4 BO4 $column code4 b4_b b4
incr column 600
nand DU1 $column b3_b b4_b u1
note "u1 = bit 3 or bit 4,\ncode 8 and up" [expr {$column + 10}] -1290
incr column 540
inverter DU1B $column u1 u1_b
incr column 300
nor DU3 $column b3_b b4_b u3
note "u3 = bit 3 and bit 4,\ncode 24 and up" [expr {$column + 10}] -1290
incr column 540
inverter DU3B $column u3 u3_b
incr column 300
buffer SI SO $column search search_b search_on
incr column 600

# The pd inverter
mos pfet_01v8 MPDP $column $row_top 0 0.84 0.15
mos nfet_01v8 MPDN $column $row_bottom 0 0.42 0.15
wire $column $rail_vdd $column [expr {$row_top - 30}]
wire $column [expr {$row_top + 30}] $column $logic_node
wire $column $logic_node $column [expr {$row_bottom - 30}]
wire $column [expr {$row_bottom + 30}] $column $rail_mid
wire [expr {$column - 40}] $row_top [expr {$column - 60}] $row_top
wire [expr {$column - 60}] $row_top [expr {$column - 60}] $row_bottom
wire [expr {$column - 60}] $row_bottom [expr {$column - 40}] $row_bottom
wire [expr {$column - 100}] $logic_node [expr {$column - 60}] $logic_node
port ipin [expr {$column - 100}] $logic_node pd 4
wire $column $logic_node [expr {$column + 60}] $logic_node
label [expr {$column + 60}] $logic_node pd_b 1
body_to_rail $column $row_top $rail_vdd 0
body_to_rail $column $row_bottom $rail_mid 0
note "pd inverter" [expr {$column + 10}] -1170

note "bit buffers and thermometer decoder, logic of minimum size" 0 -1400

# Write the schematic, ports in symbol order
foreach index [lsort -integer [dict keys $ports]] { emit [dict get $ports $index] }
set out [open [file join $cell_dir pga_trimdac.sch] w]
puts $out [join $lines \n]
close $out
puts "typed out [file join $cell_dir pga_trimdac.sch]"

# Symbol, pins in the order of the ports above
set symbol {v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {pga_trimdac symbol, typed out by tools/gen_trimdac.tcl} -100 -260 0 0 0.15 0.15 {hide=true}
L 4 -100 -160 100 -160 {}
L 4 -100 200 100 200 {}
L 4 -100 -160 -100 200 {}
L 4 100 -160 100 200 {}}
set pins {
    vdd inout t 0 -180 vss inout b 0 220 vcm in l -120 -140 pd in l -120 -100
    fold_p inout r 120 -140 fold_n inout r 120 -100 vbn in l -120 -60
    code4 in l -120 -20 code3 in l -120 20 code2 in l -120 60 code1 in l -120 100
    code0 in l -120 140 search in l -120 180
}
foreach {name dir side x y} $pins {
    append symbol "\nB 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=$dir}"
    switch $side {
        l { append symbol "\nL 4 $x $y [expr {$x + 20}] $y {}\nT {$name} [expr {$x + 25}] [expr {$y - 6}] 0 0 0.15 0.15 {}" }
        r { append symbol "\nL 4 [expr {$x - 20}] $y $x $y {}\nT {$name} [expr {$x - 25}] [expr {$y - 6}] 0 1 0.15 0.15 {}" }
        t { append symbol "\nL 4 $x $y $x [expr {$y + 20}] {}\nT {$name} [expr {$x - 10}] [expr {$y + 25}] 0 0 0.15 0.15 {}" }
        b { append symbol "\nL 4 $x [expr {$y - 20}] $x $y {}\nT {$name} [expr {$x + 6}] [expr {$y - 25}] 3 0 0.15 0.15 {}" }
    }
}
append symbol "\nT {@symname} -50 60 0 0 0.25 0.25 {}\nT {@name} -50 90 0 0 0.2 0.2 {}"
set out [open [file join $cell_dir pga_trimdac.sym] w]
puts $out $symbol
close $out
puts "typed out [file join $cell_dir pga_trimdac.sym]"
