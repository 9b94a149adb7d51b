# Settling from a column source, by source resistance and line capacitance

namespace eval column {}

# Resistance or capacitance with an SI suffix, in ohms or farads
proc column::value {text} {
    if {![regexp {^([0-9.]+)(p|n|k|meg)?$} [string tolower $text] -> number suffix]} {
        error "column: cannot read the value $text"
    }
    set scale [dict get {"" 1 p 1e-12 n 1e-9 k 1e3 meg 1e6} $suffix]
    return [expr {$number * $scale}]
}

# One run: corner, resistance, capacitance and its settling figure or the
# reason it has none
proc column::run {folder} {
    set name [file tail $folder]
    if {![regexp {^(.+)_cline_([^_]+)_rsrc_([^_]+)$} $name -> corner cline rsrc]} {
        error "column: $name is not a run of the column-source sweep"
    }
    set log [file join $folder post.log]
    if {![file exists $log]} {
        return [list $corner $rsrc $cline "" "no post.log: the simulation did not finish"]
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^settle_ns = ([0-9.eE+-]+)$} $text -> figure]} {
        return [list $corner $rsrc $cline $figure ""]
    }
    set lines [split [string trim $text] \n]
    return [list $corner $rsrc $cline "" [lindex $lines end]]
}

# Every run below the settle bench's folder
proc column::runs {spec} {
    set folders [glob -nocomplain -types d -directory [file join $spec settle] *]
    if {![llength $folders]} {
        error "column: no run under [file join $spec settle]"
    }
    set result {}
    foreach folder [lsort $folders] { lappend result [run $folder] }
    return $result
}

# Largest source resistance at each line capacitance whose figure holds the
# limit at a corner, with every smaller resistance holding it too
proc column::largest {runs corner limit} {
    set result {}
    set capacitances [lsort -unique -command {apply {{a b} {
        expr {[column::value $a] < [column::value $b] ? -1 : [column::value $a] > [column::value $b]}
    }}} [lmap entry $runs { lindex $entry 2 }]]
    foreach cline $capacitances {
        set rows [lsort -real -index 0 [lmap entry $runs {
            lassign $entry c rsrc line figure
            if {$c ne $corner || $line ne $cline} continue
            list [value $rsrc] $rsrc $figure
        }]]
        set best none
        foreach row $rows {
            lassign $row ohms rsrc figure
            if {$figure eq "" || $figure > $limit} break
            set best $rsrc
        }
        lappend result $cline $best
    }
    return $result
}

proc column::report {spec limit} {
    set runs [runs $spec]
    puts [format "%-10s %-6s %-6s %s" corner rsrc cline "settle_ns"]
    set ordered [lsort -command {apply {{a b} {
        foreach index {0 1 2} {
            set x [lindex $a $index]
            set y [lindex $b $index]
            if {$index > 0} { set x [column::value $x]; set y [column::value $y] }
            if {$x < $y} { return -1 }
            if {$x > $y} { return 1 }
        }
        return 0
    }}} $runs]
    foreach entry $ordered {
        lassign $entry corner rsrc cline figure reason
        set shown [expr {$figure ne "" ? $figure : "none: $reason"}]
        puts [format "%-10s %-6s %-6s %s" $corner $rsrc $cline $shown]
    }
    foreach corner [lsort -unique [lmap entry $runs { lindex $entry 0 }]] {
        foreach {cline best} [largest $runs $corner $limit] {
            puts "largest source within $limit ns at $corner with $cline a side: $best"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/column_source.tcl SPEC_FOLDER LIMIT_NS"
        exit 2
    }
    if {[catch {column::report {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
