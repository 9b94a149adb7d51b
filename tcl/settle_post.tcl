# Settling figures from the settle bench's raw file
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require measure

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "settle: SIGNOFF_DIR is not set"
    exit 1
}

# Gain 4 runs up to 4.9 us and gain 8 after it
set gain8_from 4.9e-6

# Keep the points of a record between two times
proc cut {raw from to} {
    set times [measure::raw::vector $raw time]
    set first -1
    set last -1
    set i 0
    foreach t $times {
        if {$t >= $from && $t <= $to} {
            if {$first < 0} { set first $i }
            set last $i
        }
        incr i
    }
    if {$first < 0} { error "no points between $from and $to" }
    set vectors {}
    dict for {name values} [dict get $raw vectors] {
        dict set vectors $name [lrange $values $first $last]
    }
    dict set raw vectors $vectors
    return $raw
}

set path [file join $env(SIGNOFF_DIR) settle.raw]
puts "settle: reading $path"
set threshold [expr {$env(SIGNOFF_VDD) / 2}]
set args [list {v(outp) v(outn)} {v(inpsrc) v(innsrc)} v(clk) $threshold 0.001 5e-9]
if {[catch {
    set raw [measure::raw::read $path]
    set gain4 [cut $raw 0 $gain8_from]
    set samples [measure::sample_steps $gain4 {*}$args]
    set steps [measure::steps_outside [measure::settle_steps $gain4 {*}$args] $samples]
} message]} {
    puts stderr "settle: $message"
    exit 1
}
if {[llength $steps] != 2 || [llength $samples] != 2} {
    puts stderr "settle: expected two steps in long phases and two samples, found [llength $steps] and [llength $samples]"
    exit 1
}

# Report each step and sample, then the worst of all
foreach step $steps {
    lassign $step start time
    puts [format "settle: step at %.1f ns settles in %.2f ns" [expr {$start * 1e9}] [expr {$time * 1e9}]]
}
foreach sample $samples {
    lassign $sample start time stop sign
    puts [format "settle: sample of sign %+d at the clock edge at %.1f ns settles in %.2f ns" \
        $sign [expr {$start * 1e9}] [expr {$time * 1e9}]]
}
set rise [lindex $steps 0 1]
set fall [lindex $steps end 1]
puts [format "settle_rise_ns = %.3f" [expr {$rise * 1e9}]]
puts [format "settle_fall_ns = %.3f" [expr {$fall * 1e9}]]
foreach sample $samples {
    set name [expr {[lindex $sample 3] > 0 ? "settle_sample_pos_ns" : "settle_sample_neg_ns"}]
    puts [format "%s = %.3f" $name [expr {[lindex $sample 1] * 1e9}]]
}
puts [format "settle_ns = %.3f" [expr {[measure::settle_worst [concat $steps $samples]] * 1e9}]]

# Gain 8: the long p2 settles from the rising clock edge, where the output
# starts from the ADC's charge at the other end of the range
if {[catch {
    set gain8 [cut $raw $gain8_from [lindex [measure::raw::vector $raw time] end]]
    set times [measure::raw::vector $gain8 time]
    set output [measure::difference $gain8 v(outp) v(outn)]
    set clock [measure::raw::vector $gain8 v(clk)]
    set edge [measure::crossing $times $clock $threshold rise [lindex $times 0]]
    set fall [measure::crossing $times $clock $threshold fall $edge]
    lassign [measure::window $times $output $edge [expr {$fall - 5e-9}]] window_t window_v
    if {[lindex $window_v end] < 0.4} { error "the output ends at [lindex $window_v end] V, not near +0.5 V" }
    set g8_settle [measure::settle_time $window_t $window_v $edge 0.001]
    if {![catch {measure::crossing $times $clock $threshold rise $fall}]} { error "more than one p2 at gain 8" }
} message]} {
    puts stderr "settle: gain 8: $message"
    exit 1
}
puts [format "settle: gain 8, -0.5 to +0.5 V from the clock edge at %.1f ns, settles in %.2f ns" \
    [expr {$edge * 1e9}] [expr {$g8_settle * 1e9}]]
puts [format "g8_settle_ns = %.3f" [expr {$g8_settle * 1e9}]]
