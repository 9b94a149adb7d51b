# Cell netlists

# The schematics draw the estimated wire loads as capacitors with
# lvs_ignore=open, so the simulation netlist holds them and the LVS netlist,
# written with lvs_ignore set, drops them
lassign $argv name build
set root [file normalize [file join [file dirname [info script]] ..]]
set cells [file join $root cells]
file mkdir [file join $build sim] [file join $build lvs]

# Run xschem in batch mode
proc xschem_netlist {root cells name out extra} {
    set xtcl "set undo_type memory; $extra"
    set dir [file dirname $out]
    file delete $out
    exec xschem --rcfile [file join $root xschemrc] -n -s -q -x --tcl $xtcl \
        -o $dir -N [file tail $out] [file join $cells $name.sch] >@ stdout 2>@ stderr
    if {![file exists $out]} { error "xschem wrote no netlist for $name" }
}

proc read_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Count the wire loads, the only elements with a bare C prefix
proc wire_loads {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^[Cc]\S*\s} $line]} { incr count }
    }
    return $count
}

set sim [file join $build sim $name.spice]
set lvs [file join $build lvs $name.spice]
xschem_netlist $root $cells $name $sim "set top_is_subckt 1"
xschem_netlist $root $cells $name $lvs "set lvs_netlist 1; set lvs_ignore 1"

# Check both netlists
set in_sim [wire_loads [read_text $sim]]
set in_lvs [wire_loads [read_text $lvs]]
puts "netlisted $name: $in_sim wire loads for simulation, $in_lvs for LVS"
if {$in_lvs} { error "$name: wire loads left in the LVS netlist $lvs" }
