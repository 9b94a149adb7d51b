# Gate-level netlist to SPICE

lassign $argv source target
set kit_spice [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# Read the pin order of every kit cell
set fh [open $kit_spice]
while {[gets $fh line] >= 0} {
    if {[regexp {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> name pins]} {
        set order($name) $pins
    }
}
close $fh

# Flatten a bus bit into a SPICE node name
proc node {net} {
    set net [string trim $net]
    set net [string trimleft $net "\\"]
    if {[regexp {^(\w+)\s*\[(\d+)\]$} $net -> base bit]} { return $base$bit }
    if {![regexp {^[\w$]+$} $net]} { error "cannot map net '$net'" }
    return $net
}

set fh [open $source]
set text [read $fh]
close $fh

# Ports of the module, with bus widths
if {![regexp {module\s+(\w+)\s*\(([^)]*)\);} $text -> module port_list]} {
    error "$source: no module header"
}
set ports {}
foreach port [split $port_list ,] {
    set port [string trim $port]
    if {[regexp "(input|output)\\s+\\\[(\\d+):(\\d+)\\\]\\s+$port\\s*;" $text -> dir high low]} {
        for {set bit $low} {$bit <= $high} {incr bit} { lappend ports $port$bit }
    } else {
        lappend ports $port
    }
}

# Instances and their connections
set lines {}
set count 0
foreach {whole cell instance body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(((?:[^;])*?)\);} $text] {
    if {![info exists order($cell)]} { error "no kit cell $cell" }
    set pins [dict create VGND vss VNB vss VPWR vdd VPB vdd]
    foreach {all pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $body] {
        dict set pins $pin [node $net]
    }
    set nodes {}
    foreach pin $order($cell) {
        if {![dict exists $pins $pin]} { error "$instance: pin $pin of $cell is not connected" }
        lappend nodes [dict get $pins $pin]
    }
    lappend lines "X[string map {\\ "" . _} [string trim $instance _]] $nodes $cell"
    incr count
}
if {!$count} { error "$source: no kit cell instances" }

# Constant nets written as assignments
foreach {all left right} [regexp -all -inline {assign\s+([^=]+?)\s*=\s*([^;]+?)\s*;} $text] {
    lappend lines "Rassign[incr count] [node $left] [node $right] 1"
}

set out [open $target w]
puts $out "* $module: typed out by logic/netlist_spice.tcl from the synthesised netlist"
puts $out ".subckt ${module}_cells $ports vdd vss"
puts $out [join $lines \n]
puts $out ".ends ${module}_cells"
close $out
puts "wrote $target: $count cells, ports $ports"
