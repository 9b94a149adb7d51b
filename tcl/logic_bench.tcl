# Trim logic bench

set root [file dirname [file dirname [file normalize [info script]]]]

foreach name {SIGNOFF_DIR PDK_ROOT} {
    if {![info exists env($name)]} { puts stderr "logic: $name is not set"; exit 1 }
}
set dir $env(SIGNOFF_DIR)
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set rtl [file join $root rtl pga_trim.sv]
set gates [file join $root build logic pga_trim.v]

# Check the gate-level netlist is there and newer than its sources
if {![file exists $gates]} {
    puts stderr "logic: $gates is missing; run make logic"
    exit 1
}
foreach source [list $rtl [file join $root logic synth.tcl]] {
    if {[file mtime $source] > [file mtime $gates]} {
        puts stderr "logic: $gates is older than [file tail $source]; run make logic"
        exit 1
    }
}

proc compile {name files {defines {}}} {
    global dir
    set image [file join $dir $name.vvp]
    puts "logic: compiling $name"
    if {[catch {exec iverilog -g2012 {*}$defines -o $image {*}$files 2>@1} message]} {
        puts stderr "logic: iverilog failed on $name: $message"
        exit 1
    }
    return $image
}

# Run a compiled bench, echoing its lines, and return its log. Its own
# figure lines are echoed reworded, so that only the sums below are judged.
proc simulate {name image args} {
    global dir
    set log [file join $dir $name.log]
    set start [clock milliseconds]
    set pipe [open |[list vvp -n $image {*}$args 2>@1]]
    set output ""
    while {[gets $pipe line] >= 0} {
        if {[regexp {^(\w+) = (.*)$} $line -> figure value]} {
            puts "logic: $name gives $figure $value"
        } else {
            puts $line
        }
        append output $line \n
    }
    set fh [open $log w]
    puts -nonewline $fh $output
    close $fh
    if {[catch {close $pipe} message]} {
        puts stderr "logic: vvp failed on $name: $message; see $log"
        exit 1
    }
    if {[regexp -line {^(ERROR|FATAL|VVP error).*$} $output line]} {
        puts stderr "logic: $name reported: $line; see $log"
        exit 1
    }
    puts [format "logic: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $output
}

# Read one figure that a bench prints exactly once
proc figure {name output figure} {
    set values [regexp -all -inline -line "^$figure = (\\d+)\$" $output]
    if {[llength $values] != 2} {
        puts stderr "logic: $name printed no single line '$figure = N'"
        exit 1
    }
    return [lindex $values 1]
}

# Reset test on the RTL and on the synthesised netlist with the kit's
# functional cell models, which need a unit delay defined
set reset [file join $root benches pga_trim_reset.sv]
set image [compile reset_rtl [list $reset $rtl]]
set unknown_rtl [figure reset_rtl [simulate reset_rtl $image +label=rtl] unknown_outputs]
set image [compile reset_gates [list $reset [file join $cells primitives.v] \
    [file join $cells sky130_fd_sc_hd.v] $gates] {-DFUNCTIONAL -DUNIT_DELAY=#1}]
set unknown_gates [figure reset_gates [simulate reset_gates $image +label=gates] unknown_outputs]
puts "logic: unknown outputs, $unknown_rtl in the RTL and $unknown_gates in the netlist"

# Self-checking bench around the model, at its typical parameters
set image [compile bench [list [file join $root benches pga_trim_bench.sv] $rtl \
    [file join $root rtl pga_model.sv]]]
set failures [figure bench [simulate bench $image] failures]

puts "unknown_outputs = [expr {$unknown_rtl + $unknown_gates}]"
puts "failures = $failures"
