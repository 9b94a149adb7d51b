# Trim DAC device list

puts "# Trim DAC at the folding nodes"
puts "# Typed out by tools/gen_trimdac.tcl; edit that script, not this file."
puts "cell pga_trimdac"
foreach {name dir} {vdd inout vss inout vcm in pd in fold_p inout fold_n inout vbn in
                    code4 in code3 in code2 in code1 in code0 in search in} {
    puts "port $name $dir"
}

# Reference divider, vref = vcm * 47/48
puts ""
puts "# Reference divider, vref = vcm * 47/48"
puts "dev res_high_po_0p35 RT {P vcm M vref B vss} {L 40} \"top unit, dV = vcm/48 = 16.7 mV\""
set previous vref
for {set i 1} {$i <= 47} {incr i} {
    set next [expr {$i == 47 ? "foot" : "div$i"}]
    set note [expr {$i == 1 ? "47 units below the tap, equal to the top one" : "divider unit"}]
    puts "dev res_high_po_0p35 RB$i {P $previous M $next B vss} {L 40} \"$note\""
    set previous $next
}
puts "dev nfet_01v8 MFOOT {D foot G pd_b S vss B vss} {W 2 L 0.15} \"opens the divider in power-down, Ron far under one unit\""
puts "dev nfet_01v8 MPDN {D pd_b G pd S vss B vss} {W 0.42 L 0.15} \"pd inverter\""
puts "dev pfet_01v8 MPDP {D pd_b G pd S vdd B vdd} {W 0.84 L 0.15} \"pd inverter\""

# Gate switch from a reference to a cell gate: a native NMOS, because at
# 0.8 V and ss_cold a regular pass gate is all but off and leaves the cell
# gates floating, so that every swing of the folding nodes kicks them and
# the output settles for hundreds of ns
proc pass_gate {name from to on on_b note} {
    puts "dev nfet_03v3_nvt MN$name {D $to G $on S $from B vss} {W 1 L 0.5} \"$note\""
}

# Binary cells: bit high steers the fold_p device harder, lowering outp - outn
foreach bit {0 1 2 3 4} {
    set fingers [expr {1 << $bit}]
    puts ""
    puts "# Cell $bit, $fingers finger(s) a side"
    puts "dev nfet_01v8 MBI${bit}N {D b${bit}_b G code$bit S vss B vss} {W 0.42 L 0.15} \"bit buffer\""
    puts "dev pfet_01v8 MBI${bit}P {D b${bit}_b G code$bit S vdd B vdd} {W 0.84 L 0.15} \"bit buffer\""
    puts "dev nfet_01v8 MBO${bit}N {D b$bit G b${bit}_b S vss B vss} {W 0.42 L 0.15} \"bit buffer\""
    puts "dev pfet_01v8 MBO${bit}P {D b$bit G b${bit}_b S vdd B vdd} {W 0.84 L 0.15} \"bit buffer\""
    pass_gate A${bit}R vref ga$bit b$bit b${bit}_b "fold_n gate to vref when set"
    pass_gate A${bit}C vcm ga$bit b${bit}_b b$bit "fold_n gate to vcm when clear"
    pass_gate B${bit}C vcm gb$bit b$bit b${bit}_b "fold_p gate to vcm when set"
    pass_gate B${bit}R vref gb$bit b${bit}_b b$bit "fold_p gate to vref when clear"
    puts "dev nfet_01v8_lvt MA$bit {D fold_n G ga$bit S t$bit B vss} {W 1.26 L 0.5 mult $fingers} \"input pair's unit finger, $fingers of them\""
    puts "dev nfet_01v8_lvt MB$bit {D fold_p G gb$bit S t$bit B vss} {W 1.26 L 0.5 mult $fingers} \"input pair's unit finger, $fingers of them\""
    puts "dev nfet_01v8 MT$bit {D t$bit G vbn S vss B vss} {W 2 L 1 mult $fingers} \"$fingers unit tail(s), as in the input pair\""
}

# Search cell: half an LSB toward a lower code while the search runs
puts ""
puts "# Search cell, one finger a side"
puts "dev nfet_01v8 MSIN {D search_b G search S vss B vss} {W 0.42 L 0.15} \"search buffer\""
puts "dev pfet_01v8 MSIP {D search_b G search S vdd B vdd} {W 0.84 L 0.15} \"search buffer\""
puts "dev nfet_01v8 MSON {D search_on G search_b S vss B vss} {W 0.42 L 0.15} \"search buffer\""
puts "dev pfet_01v8 MSOP {D search_on G search_b S vdd B vdd} {W 0.84 L 0.15} \"search buffer\""
pass_gate SR vref gbs search_on search_b "fold_p gate to vref during the search"
pass_gate SC vcm gbs search_b search_on "fold_p gate back on vcm after it"
puts "dev nfet_01v8_lvt MAS {D fold_n G vcm S ts B vss} {W 1.26 L 0.5} \"search cell, its fold_n gate always on vcm\""
puts "dev nfet_01v8_lvt MBS {D fold_p G gbs S ts B vss} {W 1.26 L 0.5} \"search cell, one finger gives LSB/2\""
puts "dev nfet_01v8 MTS {D ts G vbn S vss B vss} {W 2 L 1} \"one unit tail\""
puts ""
puts "wire vref 5"
