# Step response and wake-up figures for the model

namespace eval ::measure {}

proc ::measure::check_record {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "the record has [llength $times] times and [llength $values] values"
    }
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "the record holds a value that is not a number"
        }
    }
}

# Fastest change in the direction of a step, over windows of a given length
proc ::measure::slew {times values from to window} {
    check_record $times $values
    set first [value_at $times $values $from]
    set last [value_at $times $values $to]
    if {$last == $first} { error "slew: no step between $from and $to" }
    set sign [expr {$last > $first ? 1 : -1}]
    set fastest 0
    set steps [expr {int(($to - $from - $window) / ($window / 2))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$from + $i * $window / 2}]
        set change [expr {[value_at $times $values [expr {$t + $window}]] - [value_at $times $values $t]}]
        set fastest [expr {max($fastest, $sign * $change / $window)}]
    }
    return $fastest
}

# Time constant of the tail of a step: least squares on the log of the
# error, taken where the error lies between 5% and 0.1% of the step
proc ::measure::time_constant {times values from to} {
    check_record $times $values
    set start [value_at $times $values $from]
    set final [value_at $times $values $to]
    set span [expr {abs($final - $start)}]
    if {$span == 0} { error "time constant: no step between $from and $to" }
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach t $times v $values {
        if {$t < $from || $t > $to} continue
        set error [expr {abs($final - $v) / $span}]
        if {$error > 0.05 || $error < 0.001} continue
        set y [expr {log($error)}]
        set sx [expr {$sx + $t}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $t * $t}]
        set sxy [expr {$sxy + $t * $y}]
        incr n
    }
    if {$n < 5} { error "time constant: only $n points between 5% and 0.1% of the step" }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope >= 0} { error "time constant: the tail does not decay" }
    return [expr {-1.0 / $slope}]
}

# First time after which a record stays within a fraction of its last value
proc ::measure::settled_from {times values fraction} {
    check_record $times $values
    set final [lindex $values end]
    set band [expr {abs($fraction * $final)}]
    set since ""
    foreach t $times v $values {
        if {abs($v - $final) > $band} {
            set since ""
        } elseif {$since eq ""} {
            set since $t
        }
    }
    return $since
}

# Largest difference between two lists of samples of equal length
proc ::measure::worst_difference {first second} {
    if {![llength $first] || [llength $first] != [llength $second]} {
        error "compare: [llength $first] samples against [llength $second]"
    }
    set worst 0.0
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "compare: a sample is not a number ($a, $b)"
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}
