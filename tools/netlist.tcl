# Cell netlists

# Netlist the leaf twice: for simulation, with junction areas and the
# estimated wire loads, and for LVS, with neither
lassign $argv name build
set root [file normalize [file join [file dirname [info script]] ..]]
set cells [file join $root cells]
file mkdir [file join $build sim] [file join $build lvs] [file join $build xschem]

# Run xschem in batch mode
proc xschem_netlist {root cells name out extra} {
    set xtcl "set undo_type memory; $extra"
    set dir [file dirname $out]
    exec xschem --rcfile [file join $root xschemrc] -n -s -q -x --tcl $xtcl \
        -o $dir -N [file tail $out] [file join $cells $name.sch] >@ stdout 2>@ stderr
    if {![file exists $out]} { error "xschem wrote no netlist for $name" }
}

set plain [file join $build xschem $name.spice]
set lvs [file join $build lvs $name.spice]
xschem_netlist $root $cells $name $plain "set top_is_subckt 1"
xschem_netlist $root $cells $name $lvs "set lvs_netlist 1"

# Collect the wire loads of every project cell in the netlist
source [file join $root tools schgen.tcl]
proc wire_loads {cells name} {
    source [file join $cells $name.tcl]
    set loads {}
    set index 0
    foreach {net femto} $::cell(wires) {
        lappend loads "Cwire[incr index] $net vss ${femto}f"
    }
    return $loads
}

# Put them before the end of each cell's own subcircuit
set fh [open $plain]
set text [read $fh]
close $fh
set out {}
set current ""
set placed 0
set total 0
foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> subckt]
            && [file exists [file join $cells $subckt.tcl]]} {
        set current $subckt
    }
    if {$current ne "" && [regexp -nocase {^\.ends} $line]} {
        set loads [wire_loads $cells $current]
        if {[llength $loads]} {
            lappend out "* estimated wire loads"
            lappend out {*}$loads
            incr total [llength $loads]
        }
        if {$current eq $name} { set placed 1 }
        set current ""
    }
    lappend out $line
}
if {!$placed} { error "no subcircuit $name in $plain" }
set fh [open [file join $build sim $name.spice] w]
puts $fh [join $out \n]
close $fh
puts "netlisted $name: $total wire loads"
