# Piecewise-linear stimulus for the command benches

namespace eval ::measure {}

# A PWL source from a list of {time level} changes in time order, with 1 ns
# edges; a change at time zero sets the starting level
proc ::measure::pwl {changes} {
    if {[llength $changes] % 2} { error "pwl: changes come in time and level pairs" }
    set start 0
    foreach {at value} $changes {
        if {$at <= 0} { set start $value }
    }
    set level $start
    set points [list 0 $start]
    set last 0
    foreach {at value} $changes {
        if {$at <= 0} continue
        if {$at * 1e9 < $last + 1} { error "pwl: change at $at comes before the last edge ends" }
        lappend points [format %.6gn [expr {$at * 1e9}]] $level
        lappend points [format %.6gn [expr {$at * 1e9 + 1}]] $value
        set level $value
        set last [expr {$at * 1e9 + 1}]
    }
    return "PWL([join $points])"
}

# The same for a logic level of 0 or 1 at a supply
proc ::measure::logic_pwl {changes vdd} {
    set scaled {}
    foreach {at value} $changes { lappend scaled $at [expr {$value * $vdd}] }
    return [pwl $scaled]
}
