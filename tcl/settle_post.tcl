# Settling figures from the settle bench's raw file
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require measure

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "settle: SIGNOFF_DIR is not set"
    exit 1
}
set path [file join $env(SIGNOFF_DIR) settle.raw]
puts "settle: reading $path"
if {[catch {
    set raw [measure::raw::read $path]
    set steps [measure::settle_steps $raw {v(outp) v(outn)} {v(inpsrc) v(innsrc)} \
        v(clk) [expr {$env(SIGNOFF_VDD) / 2}] 0.001 5e-9]
} message]} {
    puts stderr "settle: $message"
    exit 1
}

# Report each step, then the worst
foreach step $steps {
    lassign $step start time
    puts [format "settle: step at %.1f ns settles in %.2f ns" [expr {$start * 1e9}] [expr {$time * 1e9}]]
}
set rise [lindex $steps 0 1]
set fall [lindex $steps end 1]
puts [format "settle_rise_ns = %.3f" [expr {$rise * 1e9}]]
puts [format "settle_fall_ns = %.3f" [expr {$fall * 1e9}]]
puts [format "settle_ns = %.3f" [expr {[measure::settle_worst $steps] * 1e9}]]
