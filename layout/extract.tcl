# Leaf extraction for simulation

# Parallel fingers are merged here into one instance each, because ngspice's
# time grows with every kit device it evaluates. Magic gives a node's whole
# junction area to one of its devices, so the fingers' areas are summed and
# spread evenly over the merged instance. The finger count goes in as mult as
# well as m, because the kit's mismatch terms scale with sqrt(l w mult).
# The cell comes from LAYOUT_CELL (pga_core by default); the core works in
# build/layout itself, every other leaf in a folder of its own
set cell pga_core
if {[info exists env(LAYOUT_CELL)]} { set cell $env(LAYOUT_CELL) }
if {$cell eq "pga_core"} {
    cd build/layout
    set out pga_core.sim.spice
} else {
    cd build/layout/$cell
    set out ../$cell.sim.spice
}
load $cell
select top cell
extract path .
extract all

# Write the flat netlist with every coupling capacitor
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o $cell.flat.spice

# Value of a number with Magic's scale suffix
proc value {text} {
    regexp {^([-+0-9.eE]+)([a-z]*)$} $text -> number suffix
    expr {$number * [dict get {"" 1 k 1e3 m 1e-3 u 1e-6 n 1e-9} $suffix]}
}

# Read the instances, joining continuation lines
set fh [open $cell.flat.spice]
set text [string map {"\n+" " "} [read $fh]]
close $fh

set order {}
set others {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp {_[np]fet_} $model]} {
        lappend others $line
        continue
    }

    # Group fingers by terminals, model and size; drain and source may swap
    lassign [lrange $words 1 4] drain gate source body
    set values {}
    foreach word [lrange $words 6 end] {
        lassign [split $word =] key value
        dict set values [string tolower $key] $value
    }
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        foreach {a b} {ad as pd ps} {
            set swap [dict get $values $a]
            dict set values $a [dict get $values $b]
            dict set values $b $swap
        }
    }
    set key [list $drain $gate $source $body $model [dict get $values w] [dict get $values l]]
    if {![info exists count($key)]} {
        lappend order $key
        set name($key) [lindex $words 0]
        set count($key) 0
        foreach a {ad as pd ps} { set sum($key,$a) 0.0 }
    }
    incr count($key)
    foreach a {ad as pd ps} {
        set sum($key,$a) [expr {$sum($key,$a) + [value [dict get $values $a]]}]
    }
}

# Write one instance a group, before the closing line
set ends [lsearch -exact $others ".ends"]
if {$ends < 0} {
    puts stderr "extract: $cell.flat.spice has no .ends line"
    quit -noprompt
}
set devices {}
foreach key $order {
    lassign $key drain gate source body model w l
    set n $count($key)
    set line "$name($key) $drain $gate $source $body $model w=$w l=$l"
    foreach a {ad as pd ps} { append line [format " %s=%.6g" $a [expr {$sum($key,$a) / $n}]] }
    append line " mult=$n m=$n"
    lappend devices $line
}
set fh [open $out w]
puts $fh [join [concat [lrange $others 0 [expr {$ends - 1}]] $devices [lrange $others $ends end]] \n]
close $fh
puts "wrote build/layout/[file tail $out]: [llength $order] transistor groups"
quit -noprompt
