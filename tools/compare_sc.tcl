# pga_sc analog comparison

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build compare_sc]
set setup [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]

# Find the revision with the transistor-level phase generator
if {[llength $argv]} {
    set revision [lindex $argv 0]
} else {
    set removal [exec git -C $root rev-list -1 HEAD -- cells/pga_sc.tcl]
    if {$removal eq ""} { puts stderr "compare_sc: no commit removes cells/pga_sc.tcl; name a revision"; exit 2 }
    set revision [exec git -C $root rev-parse $removal~1]
}
puts "compare_sc: old schematic from [string range $revision 0 9], new from the working tree"
file delete -force $out
file mkdir [file join $out old] [file join $out new]

# Netlist a schematic for LVS
proc lvs_netlist {root schematic dir} {
    set tcl "set undo_type memory; set lvs_netlist 1; set lvs_ignore 1"
    exec xschem --rcfile [file join $root xschemrc] -n -s -q -x --tcl $tcl \
        -o $dir -N pga_sc.spice $schematic >@ stdout 2>@ stderr
    set path [file join $dir pga_sc.spice]
    if {![file exists $path]} { error "xschem wrote no netlist for $schematic" }
    return $path
}

set old_schematic [file join $out old pga_sc.sch]
set fh [open $old_schematic w]
puts -nonewline $fh [exec git -C $root show $revision:cells/pga_sc.sch]
close $fh
set old [lvs_netlist $root $old_schematic [file join $out old]]
set new [lvs_netlist $root [file join $root cells pga_sc.sch] [file join $out new]]

# Keep the switches and capacitors, drop the logic
# The old logic is every standard-Vt transistor and the new logic every kit cell; the
# switches are native NMOS and LVT PMOS only.
proc keep_analog {path result} {
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set kept {}
    set dropped 0
    foreach line $lines {
        if {[regexp {^[Xx]\S+\s.*\s(sky130_fd_pr__nfet_01v8|sky130_fd_pr__pfet_01v8|sky130_fd_sc_hd__\w+)(\s|$)} $line]} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    set fh [open $result w]
    puts $fh [join $kept \n]
    close $fh
    return $dropped
}
set old_analog [file join $out old pga_sc_analog.spice]
set new_analog [file join $out new pga_sc_analog.spice]
puts "compare_sc: dropped [keep_analog $old $old_analog] logic transistors from the old netlist"
puts "compare_sc: dropped [keep_analog $new $new_analog] kit cells from the new netlist"

# Compare with netgen
set report [file join $out netgen.out]
set script [file join $out netgen.tcl]
set fh [open $script w]
puts $fh "lvs {$old_analog pga_sc} {$new_analog pga_sc} $setup $report"
close $fh
puts "compare_sc: running netgen"
catch {exec netgen -batch source $script > [file join $out netgen.log] 2>@1}
if {![file exists $report]} { puts stderr "compare_sc: netgen wrote no report; see [file join $out netgen.log]"; exit 1 }
set fh [open $report]
set text [read $fh]
close $fh

# Print the summary of the top cell
set summary [string range $text [string last "Subcircuit summary:" $text] end]
foreach line [split $summary \n] {
    if {[regexp {Number of|Circuit|match|Mismatch|sky130_fd_pr__|Final result} $line]} { puts $line }
}
if {![regexp {Final result: Circuits match uniquely\.} $text]} {
    puts stderr "compare_sc: the switches and capacitors differ; see $report"
    exit 1
}
puts "compare_sc: switches and capacitors match"
