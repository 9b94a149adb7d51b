# Tests of the model bench's extractors and the PWL stimulus
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require measure

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Build a step: slew-limited at rate until the error is rate * tau, then
# exponential with tau, from start to final beginning at 10 ns
proc step_record {start final tau rate} {
    set times {}
    set values {}
    set span [expr {$final - $start}]
    set sign [expr {$span > 0 ? 1 : -1}]
    set linear_end [expr {abs($span) - $rate * $tau}]
    set knee [expr {10e-9 + max($linear_end, 0) / $rate}]
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        if {$t < 10e-9} {
            set v $start
        } elseif {$t < $knee} {
            set v [expr {$start + $sign * $rate * ($t - 10e-9)}]
        } else {
            set v [expr {$final - $sign * min(abs($span), $rate * $tau) * exp(-($t - $knee) / $tau)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Time constant
test tau-rise {finds the time constant of a rising exponential tail} -body {
    lassign [step_record -0.5 0.5 12e-9 40e6] times values
    set tau [measure::time_constant $times $values 10e-9 400e-9]
    near $tau 12e-9 0.2e-9
} -result 1

test tau-fall {finds it on a falling step too} -body {
    lassign [step_record 0.5 -0.5 6e-9 40e6] times values
    set tau [measure::time_constant $times $values 10e-9 400e-9]
    near $tau 6e-9 0.1e-9
} -result 1

test tau-double {a time constant twice as long reads twice as long} -body {
    lassign [step_record -0.5 0.5 10e-9 1e9] times values
    set short [measure::time_constant $times $values 10e-9 400e-9]
    lassign [step_record -0.5 0.5 20e-9 1e9] times values
    set long [measure::time_constant $times $values 10e-9 400e-9]
    near [expr {$long / $short}] 2.0 0.02
} -result 1

test tau-flat {a record with no step fails} -body {
    measure::time_constant {0 1e-9 2e-9 3e-9} {0.1 0.1 0.1 0.1} 0 3e-9
} -returnCodes error -match glob -result {*no step*}

test tau-growing {an error that grows fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 1e-9}]
        lappend values [expr {$i == 0 ? 0.0 : ($i == 100 ? 1.0 : 1.0 - 0.001 * exp($i / 20.0))}]
    }
    measure::time_constant $times $values 0 100e-9
} -returnCodes error -match glob -result {*does not decay*}

# Slew
test slew-rise {finds the slew rate of a rising step} -body {
    lassign [step_record -0.5 0.5 10e-9 40e6] times values
    near [measure::slew $times $values 10e-9 110e-9 2e-9] 40e6 0.5e6
} -result 1

test slew-fall {reads a falling step's rate as positive} -body {
    lassign [step_record 0.5 -0.5 10e-9 25e6] times values
    near [measure::slew $times $values 10e-9 110e-9 2e-9] 25e6 0.5e6
} -result 1

test slew-none {a record with no step fails} -body {
    measure::slew {0 1e-9 2e-9 3e-9} {0.2 0.2 0.2 0.2} 0 3e-9 1e-9
} -returnCodes error -match glob -result {*no step*}

test slew-garbled {a value that is no number fails} -body {
    measure::slew {0 1e-9 2e-9} {0.2 abc 0.4} 0 2e-9 1e-9
} -returnCodes error -match glob -result {*not a number*}

# Settled from
test settled-rising {finds when a rising record enters its band for good} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 0.5 0.99 1.02 0.998 1.001 1.0}
    measure::settled_from $times $values 0.005
} -result 4

test settled-falling {and a falling one} -body {
    set times {0 1 2 3 4 5 6}
    set values {2 1.5 1.2 1.004 0.999 1.0 1.0}
    measure::settled_from $times $values 0.005
} -result 3

test settled-short {a record with one point fails} -body {
    measure::settled_from {0} {1} 0.005
} -returnCodes error -match glob -result {*record has*}

# Worst difference
test worst-order {finds the worst difference whichever list holds the larger value} -body {
    list [measure::worst_difference {0.1 0.5 -0.3} {0.1 0.498 -0.2995}] \
        [measure::worst_difference {0.1 0.498 -0.2995} {0.1 0.5 -0.3}]
} -match glob -result {0.00200000000000* 0.00200000000000*}

test worst-sign {a difference of either sign counts} -body {
    list [measure::worst_difference {0 0} {0.003 -0.001}] [measure::worst_difference {0 0} {0.001 -0.003}]
} -result {0.003 0.003}

test worst-count {lists of unequal length fail} -body {
    measure::worst_difference {0.1 0.2} {0.1}
} -returnCodes error -match glob -result {*2 samples against 1*}

test worst-empty {no samples fail} -body {
    measure::worst_difference {} {}
} -returnCodes error -match glob -result {*0 samples*}

test worst-garbled {a sample that is no number fails} -body {
    measure::worst_difference {0.1 x} {0.1 0.2}
} -returnCodes error -match glob -result {*not a number*}

# PWL stimulus
test pwl-edges {places 1 ns edges after each change} -body {
    measure::pwl {0 0.8 1e-6 0.9 2e-6 0.8}
} -result {PWL(0 0.8 1000n 0.8 1001n 0.9 2000n 0.9 2001n 0.8)}

test pwl-logic {scales logic levels by the supply} -body {
    measure::logic_pwl {0 1 100e-9 0} 1.8
} -result {PWL(0 1.8 100n 1.8 101n 0.0)}

test pwl-overlap {a change inside the last edge fails} -body {
    measure::pwl {0 0 1e-6 1 1.0005e-6 0}
} -returnCodes error -match glob -result {*before the last edge ends*}

test pwl-odd {an odd list fails} -body {
    measure::pwl {0 0 1e-6}
} -returnCodes error -match glob -result {*pairs*}

cleanupTests
