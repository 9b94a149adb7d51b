# ngspice raw file reader

namespace eval ::measure::raw {
    namespace export read
}

# Read a raw file, ASCII or binary, into a dict: plot, names, vectors
proc ::measure::raw::read {path} {
    if {![file exists $path]} { error "raw file $path does not exist" }
    set fh [open $path rb]
    set header {}
    set names {}
    set count -1
    set points -1
    set format ""
    set flags real

    # Read the header, line by line
    while {[gets $fh line] >= 0} {
        set line [string trimright $line "\r"]
        if {[regexp {^Plotname:\s*(.*)$} $line -> plot]} {
            dict set header plot $plot
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            set flags [string trim $flags]
        } elseif {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
        } elseif {[regexp {^Variables:\s*$} $line]} {
            if {$count < 0} { close $fh; error "$path: variables before their count" }
            for {set i 0} {$i < $count} {incr i} {
                if {[gets $fh line] < 0} { close $fh; error "$path: variable list cut short" }
                if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> index name kind] || $index != $i} {
                    close $fh
                    error "$path: garbled variable line '$line'"
                }
                lappend names [string tolower $name]
            }
        } elseif {[regexp {^(Binary|Values):\s*$} $line -> format]} {
            break
        }
    }
    if {$format eq "" || $count <= 0 || $points < 0 || [llength $names] != $count} {
        close $fh
        error "$path: not an ngspice raw file (header incomplete)"
    }
    if {[string first complex $flags] >= 0} { close $fh; error "$path: complex data is not read here" }

    # Read the values
    if {$format eq "Binary"} {
        set data [::read $fh [expr {8 * $count * $points}]]
        close $fh
        if {[string length $data] != 8 * $count * $points} {
            error "$path: binary data cut short"
        }
        binary scan $data q* values
        for {set i 0} {$i < $count} {incr i} { set column($i) {} }
        set position 0
        foreach value $values {
            lappend column([expr {$position % $count}]) $value
            incr position
        }
    } else {
        set tokens [regexp -all -inline {\S+} [::read $fh]]
        close $fh
        if {[llength $tokens] != ($count + 1) * $points} {
            error "$path: expected [expr {($count + 1) * $points}] values, found [llength $tokens]"
        }
        for {set i 0} {$i < $count} {incr i} { set column($i) {} }
        set position 0
        set p 0
        foreach value $tokens {
            set i [expr {$position % ($count + 1) - 1}]
            if {$i < 0} {
                if {$value ne $p} { error "$path: point $p is out of order" }
                incr p
            } else {
                if {![string is double -strict $value]} { error "$path: '$value' is not a number" }
                lappend column($i) $value
            }
            incr position
        }
    }

    set vectors {}
    set i 0
    foreach name $names {
        dict set vectors $name $column($i)
        incr i
    }
    dict set header names $names
    dict set header vectors $vectors
    return $header
}

# Fetch one vector by name
proc ::measure::raw::vector {raw name} {
    set name [string tolower $name]
    if {![dict exists $raw vectors $name]} {
        error "no vector $name in the raw file (has [dict get $raw names])"
    }
    return [dict get $raw vectors $name]
}
