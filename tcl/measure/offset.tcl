# Output samples and offset

namespace eval ::measure {}

# Value of a vector at a time, by linear interpolation
proc ::measure::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "sample time $at is outside the record"
    }
    set previous_t ""
    foreach t $times v $values {
        if {$t >= $at} {
            if {$previous_t eq "" || $t == $previous_t} { return $v }
            return [expr {$previous_v + ($v - $previous_v) * ($at - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [lindex $values end]
}

# Output difference sampled a lead time before each falling clock edge
# after 'from', as the ADC samples it
proc ::measure::samples {raw outputs clock threshold lead from} {
    set times [raw::vector $raw time]
    set output [difference $raw {*}$outputs]
    set clock_v [raw::vector $raw $clock]
    set result {}
    set after $from
    while {![catch {crossing $times $clock_v $threshold fall $after} edge]} {
        lappend result [value_at $times $output [expr {$edge - $lead}]]
        set after [expr {$edge + 1e-12}]
    }
    if {![llength $result]} { error "offset: no falling clock edge after $from" }
    return $result
}

# Input-referred offset: the mean of the output samples over the gain
proc ::measure::offset {samples gain} {
    if {![llength $samples]} { error "offset: no samples" }
    if {$gain == 0} { error "offset: the gain is zero" }
    set sum 0.0
    foreach value $samples { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $samples] / $gain}]
}

# Largest magnitude in a list, with its sign
proc ::measure::worst_magnitude {values} {
    if {![llength $values]} { error "worst: empty list" }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}
