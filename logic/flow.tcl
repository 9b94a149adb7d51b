# Trim logic through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { puts stderr "flow: $name is not set"; exit 1 }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
set lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $lib sky130_fd_sc_hd__ss_n40C_1v60.lib] \
    fast [file join $lib sky130_fd_sc_hd__ff_n40C_1v95.lib]]
set sdc [file join $root logic pga_trim.sdc]

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Run a command, keeping its output in a log and echoing the lines that
# match a pattern, each once
proc run_logged {step log pattern command} {
    set pipe [open |[concat $command [list 2>@1]]]
    set fh [open $log w]
    set echoed {}
    while {[gets $pipe line] >= 0} {
        puts $fh $line
        if {[regexp $pattern $line] && $line ni $echoed} {
            puts "flow: $line"
            lappend echoed $line
        }
    }
    close $fh
    if {[catch {close $pipe} message]} {
        puts stderr "flow: $step failed: [lindex [split $message \n] 0]; see $log"
        exit 1
    }
}

# Start from an empty work folder, with a stamp to show later that the flow
# wrote nothing under FLOW_HOME
file delete -force $work
file mkdir $work
set stamp [file join $work started]
close [open $stamp w]

# Run the flow to the final report. NUM_CORES bounds the threads of every
# OpenROAD step, and make runs one step at a time.
set env(NOOKGAIN_ROOT) $root
set log [file join $work flow.log]
set start [clock milliseconds]
puts "flow: stock flow on pga_trim in $work"
run_logged "the stock flow" $log {^[0-9]_[0-9a-z_]+ +[0-9]+ +[0-9]+ |^\[INFO DRT-0199\]} \
    [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root logic flow.mk] \
        WORK_HOME=$work NUM_CORES=2 SLOW_LIB_FILES=[dict get $corners slow] \
        FAST_LIB_FILES=[dict get $corners fast] finish]
puts [format "flow: the stock flow took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# Check nothing was written under FLOW_HOME
set written [exec find $env(FLOW_HOME) -newer $stamp]
if {$written ne ""} {
    puts stderr "flow: the flow wrote under FLOW_HOME:\n$written"
    exit 1
}

# Check the final views
set results [file join $work results sky130hd pga_trim base]
set reports [file join $work reports sky130hd pga_trim base]
foreach name {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        puts stderr "flow: the flow wrote no $name"
        exit 1
    }
}

# Routing violations: the router's last count and its report must agree
set route_log [slurp [file join $work logs sky130hd pga_trim base 5_2_route.log]]
set counts [regexp -all -inline -line {^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$} $route_log]
set drc_report [file join $reports 5_route_drc.rpt]
if {[llength $counts] == 0 || ![file exists $drc_report]} {
    puts stderr "flow: no count of routing violations in 5_2_route.log, or no $drc_report"
    exit 1
}
set routing [lindex $counts end]
if {[regexp -all -line {^violation type:} [slurp $drc_report]] != $routing} {
    puts stderr "flow: [file tail $drc_report] disagrees with the router's count of $routing"
    exit 1
}
puts "flow: $routing routing violations after detailed routing"

# Time the final database with its extracted parasitics, one corner at a
# time, and check its antennas
proc final_sta {corner liberty} {
    global work results sdc
    set script ""
    append script "read_liberty $liberty\n"
    append script "read_db [file join $results 6_final.odb]\n"
    append script "read_sdc $sdc\n"
    append script "read_spef [file join $results 6_final.spef]\n"
    append script "set_propagated_clock \[all_clocks\]\n"
    append script "report_worst_slack -max -digits 4\n"
    append script "report_worst_slack -min -digits 4\n"
    append script "puts \"antenna violations \[check_antennas\]\"\n"
    append script "report_checks -path_delay min_max -format full_clock_expanded -digits 3\n"
    set path [file join $work sta_$corner.tcl]
    set fh [open $path w]
    puts -nonewline $fh $script
    close $fh
    set log [file join $work sta_$corner.log]
    puts "flow: timing the final database at the $corner corner"
    run_logged "OpenSTA at $corner" $log {^(worst slack|antenna violations) } \
        [list openroad -no_init -threads 1 -exit $path]
    set text [slurp $log]
    if {![regexp -line {^worst slack max (-?[0-9.]+)$} $text -> setup]
            || ![regexp -line {^worst slack min (-?[0-9.]+)$} $text -> hold]
            || ![regexp -line {^antenna violations ([0-9]+)$} $text -> antennas]} {
        puts stderr "flow: no slack or antenna count in $log"
        exit 1
    }
    return [list $setup $hold $antennas]
}

set setup {}
set hold {}
set antennas 0
dict for {corner liberty} $corners {
    lassign [final_sta $corner $liberty] corner_setup corner_hold corner_antennas
    lappend setup $corner_setup
    lappend hold $corner_hold
    set antennas [expr {max($antennas, $corner_antennas)}]
}

puts "violations = [expr {$routing + $antennas}]"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
