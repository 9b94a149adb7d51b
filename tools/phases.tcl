# pga_sc phase check

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require measure
namespace import measure::slurp measure::spit

set netlist [file normalize [file join $root build sim pga_sc.spice]]
set out [file join $root build phases]
set corners {}
set jobs 1
foreach {option value} $argv {
    switch -- $option {
        -netlist { set netlist [file normalize $value] }
        -out { set out [file normalize $value] }
        -corners { set corners [split $value ,] }
        -jobs { set jobs $value }
        default {
            puts stderr "usage: tclsh tools/phases.tcl ?-netlist FILE? ?-out DIR? ?-corners tt,ss_cold,...? ?-jobs N?"
            exit 2
        }
    }
}
if {![file exists $netlist]} { puts stderr "phases: no netlist $netlist; run make netlists"; exit 1 }
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 2} {
    puts stderr "phases: -jobs takes 1 or 2"
    exit 2
}

# Read the [[corner]] tables of a TOML file; res and cap are nominal unless given
proc read_corners {path} {
    set table {}
    set inside 0
    set name ""
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            set inside 1
            set name ""
            set corner {res nom cap nom}
            continue
        }
        if {[string match {[[]*} $line]} {
            set inside 0
            continue
        }
        if {!$inside || $line eq "" || [string match #* $line]} { continue }
        if {[regexp {^(\w+)\s*=\s*"([^"]*)"$} $line -> key value]
                || [regexp {^(\w+)\s*=\s*([-0-9.]+)$} $line -> key value]} {
            if {$key eq "name"} {
                set name $value
            } else {
                dict set corner $key $value
            }
        } elseif {![regexp {^params\s*=} $line]} {
            error "phases: unread line in $path: $line"
        }
        if {$name ne ""} { dict set table $name $corner }
    }
    foreach {name corner} $table {
        foreach key {process vdd temp res cap} {
            if {![dict exists $corner $key]} { error "phases: corner $name in $path has no $key" }
        }
    }
    return $table
}

# Take the corners of the sign-off configuration and the crossings
set corner_table [read_corners [file join $root signoff nookgain.limits.toml]]
set corner_table [dict merge $corner_table [read_corners [file join $root benches crossings.toml]]]
if {$corners eq {}} { set corners [dict keys $corner_table] }

# Write the model header of one corner
proc header {corner} {
    global env corner_table
    set c [dict get $corner_table $corner]
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set rescap_name {nom typical low low high high}
    set rescap res_[dict get $rescap_name [dict get $c res]]__cap_[dict get $rescap_name [dict get $c cap]]
    set text "* pga_sc phases at $corner\n"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} { append text ".param $name=0\n" }
    foreach name {corner_factor process_mc_factor mismatch_factor} { append text ".param $name=1\n" }
    set files [list continuous/parameters_fet_[dict get $c process].spice \
        continuous/parameters_res_[dict get $c res].spice \
        continuous/parameters_cap_[dict get $c cap].spice]
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$name.spice
    }
    set process [dict get $c process]
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$rescap.spice rescap/${rescap}__lin.spice
    foreach file $files {
        set path [file join $kit $file]
        if {![file exists $path]} { error "phases: the kit has no $path" }
        append text ".include $path\n"
    }
    append text ".option seed=1 reltol=1e-4\n.temp [dict get $c temp]\n"
    append text ".param vdd=[dict get $c vdd]\n.param vcm=0.8\n"
    return $text
}

set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set body [slurp [file join $root tools phases.sp]]
set names {
    figure_level_native_055  "native conducts above, terminals at 0.55 V (V)"
    figure_level_native_080  "native conducts above, terminals at 0.8 V (V)"
    figure_level_native_105  "native conducts above, terminals at 1.05 V (V)"
    figure_level_lvt_055     "LVT PMOS conducts below, terminals at 0.55 V (V)"
    figure_level_lvt_080     "LVT PMOS conducts below, terminals at 0.8 V (V)"
    figure_level_lvt_105     "LVT PMOS conducts below, terminals at 1.05 V (V)"
    figure_p1e_after_clk     "S1 opens after clk rises (ns)"
    figure_p1e_lead          "p1e lead, S1 open to S_fr or S_or open (ns)"
    figure_lead_sfr          "S1 open to S_fr open (ns)"
    figure_lead_sor          "S1 open to S_or open, earliest (ns)"
    figure_overlap_p1_p2     "S_fr or S1 open to S_fo closed (ns)"
    figure_overlap_p2_p1     "S_fo open to S_fr or S1 closed (ns)"
    figure_sor_open_to_sfo   "S_or open to S_fo closed (ns)"
    figure_sfo_to_sor_close  "S_fo open to S_or closed (ns)"
    figure_nonoverlap_least  "non-overlap, least of the four (ns)"
    figure_nonoverlap_most   "non-overlap, most of the four (ns)"
    figure_group_after_s1    "group C starts to move after S1 closes (ns)"
    figure_edge_p1e_fall     "edge p1e fall, 10 to 90% (ns)"
    figure_edge_p1e_rise     "edge p1e rise (ns)"
    figure_edge_dummy_rise   "edge dummy_gate rise (ns)"
    figure_edge_p1_fall      "edge p1 fall (ns)"
    figure_edge_p1b_rise     "edge p1_b rise (ns)"
    figure_edge_p2_rise      "edge p2 rise (ns)"
    figure_edge_p2b_fall     "edge p2_b fall (ns)"
    figure_edge_reset_fall   "edge reset fall (ns)"
    figure_edge_selc_rise    "edge sel_c rise (ns)"
    figure_pd_current_low_na "power-down current, clk low (nA)"
    figure_pd_current_high_na "power-down current, clk high (nA)"
    figure_pd_vcm_current_na "vcm current in power-down (nA)"
    figure_pd_worst_gate_mv  "worst switch gate off its rail in power-down (mV)"
}

# Write each corner's deck into its own folder
foreach corner $corners {
    if {![dict exists $corner_table $corner]} { puts stderr "phases: unknown corner $corner"; exit 2 }
    set dir [file join $out $corner]
    file delete -force $dir
    file mkdir $dir
    spit [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    spit [file join $dir phases.sp] "[header $corner].include $netlist\n.include $cells\n$body"
}

# Stop the other runs and leave with an error
proc stop {message} {
    global pipes
    puts stderr $message
    dict for {corner pipe} $pipes {
        foreach id [pid $pipe] { catch {exec kill $id} }
    }
    exit 1
}

# Start a corner's run in the background
proc start {corner} {
    global out running pipes
    set dir [file join $out $corner]
    puts "phases: running $corner"
    set pipe [open [list | sh -c "cd '$dir' && exec ngspice -b phases.sp > phases.log 2>&1"] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list finish $corner $pipe]
    dict set pipes $corner $pipe
    incr running
}

# Collect a finished run, or stop on a failure
proc finish {corner pipe} {
    global out running done results names pipes
    read $pipe
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    dict unset pipes $corner
    set log [file join $out $corner phases.log]
    if {$failed} {
        stop "phases: ngspice failed at $corner: [lindex [split $message \n] 0]; see $log"
    }
    set text [slurp $log]
    if {[regexp -line {^.*([Ee]rror|failed!|aborted).*$} $text line]} {
        stop "phases: ngspice reported at $corner: $line; see $log"
    }
    foreach {name label} $names {
        if {![regexp -line "^$name = (\\S+)" $text -> value] || ![string is double -strict $value]} {
            stop "phases: $corner printed no $name; see $log"
        }
        dict set results $name $corner $value
    }
    puts "phases: $corner done"
    incr running -1
    incr done
}

# Run the corners, at most two at once
set results {}
set pipes {}
set running 0
set done 0
set queue $corners
while {$done < [llength $corners]} {
    while {$running < $jobs && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

# Write every figure to a CSV file, one corner a row
set csv "corner,[join [dict keys $names] ,]\n"
foreach corner $corners {
    set row [list $corner]
    foreach {name label} $names { lappend row [dict get $results $name $corner] }
    append csv [join $row ,]\n
}
spit [file join $out phases.csv] $csv

# Print the timing, one corner a line
set columns {
    figure_p1e_after_clk    "S1 off"
    figure_lead_sfr         "lead fr"
    figure_lead_sor         "lead or"
    figure_overlap_p1_p2    "fr-fo"
    figure_overlap_p2_p1    "fo-fr"
    figure_sor_open_to_sfo  "or-fo"
    figure_sfo_to_sor_close "fo-or"
    figure_group_after_s1   "group"
}
puts ""
puts "phases of [file tail $netlist] (ns), every figure in [file join $out phases.csv]"
set line [format %-22s corner]
foreach {name label} $columns { append line [format %9s $label] }
puts $line
foreach corner $corners {
    set line [format %-22s $corner]
    foreach {name label} $columns {
        append line [format %9.3f [dict get $results $name $corner]]
    }
    puts $line
}

# Hold the non-overlap and the p1e lead to 2 ns at every corner
set short {}
foreach corner $corners {
    foreach name {figure_p1e_lead figure_nonoverlap_least} {
        set value [dict get $results $name $corner]
        if {$value < 2.0} { lappend short "$corner [dict get $names $name] [format %.3f $value]" }
    }
}
if {[llength $short]} {
    puts "phases: under 2 ns:"
    foreach item $short { puts "  $item" }
    exit 1
}
puts "phases: non-overlap and p1e lead at least 2 ns at every corner run"
