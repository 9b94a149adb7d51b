# pga_sc phase check

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require measure
namespace import measure::slurp measure::spit measure::ngspice

set netlist [file normalize [file join $root build sim pga_sc.spice]]
set out [file join $root build phases]
set corners {tt ss_cold ff_hot}
foreach {option value} $argv {
    switch -- $option {
        -netlist { set netlist [file normalize $value] }
        -out { set out [file normalize $value] }
        -corners { set corners [split $value ,] }
        default { puts stderr "usage: tclsh tools/phases.tcl ?-netlist FILE? ?-out DIR? ?-corners tt,ss_cold,ff_hot?"; exit 2 }
    }
}
if {![file exists $netlist]} { puts stderr "phases: no netlist $netlist; run make netlists"; exit 1 }

# Corners as in the sign-off configuration
set corner_table {
    tt      {process tt vdd 1.8  temp 27  fet tt res nom  cap nom  rescap res_typical__cap_typical}
    ss_cold {process ss vdd 1.62 temp -40 fet ss res high cap high rescap res_high__cap_high}
    ff_hot  {process ff vdd 1.98 temp 85  fet ff res low  cap low  rescap res_low__cap_low}
}

# Write the model header of one corner
proc header {corner} {
    global env corner_table
    set c [dict get $corner_table $corner]
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set text "* pga_sc phases at $corner\n"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} { append text ".param $name=0\n" }
    foreach name {corner_factor process_mc_factor mismatch_factor} { append text ".param $name=1\n" }
    set files [list continuous/parameters_fet_[dict get $c fet].spice \
        continuous/parameters_res_[dict get $c res].spice \
        continuous/parameters_cap_[dict get $c cap].spice]
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$name.spice
    }
    set process [dict get $c process]
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/[dict get $c rescap].spice rescap/[dict get $c rescap]__lin.spice
    foreach file $files { append text ".include [file join $kit $file]\n" }
    append text ".option seed=1 reltol=1e-4\n.temp [dict get $c temp]\n"
    append text ".param vdd=[dict get $c vdd]\n.param vcm=0.8\n"
    return $text
}

set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set body [slurp [file join $root tools phases.sp]]
set names {
    figure_p1e_after_clk    "p1e falls after clk rises (ns)"
    figure_p1e_lead         "S1 opens ahead of S_fr (ns)"
    figure_overlap_p1_p2    "non-overlap, S_fr open to S_fo closed (ns)"
    figure_overlap_p2_p1    "non-overlap, S_fo open to S1 or S_fr closed (ns)"
    figure_sor_open_to_sfo  "S_or open to S_fo closed (ns)"
    figure_sfo_to_sor_close "S_fo open to S_or closed (ns)"
    figure_group_after_s1   "group C moves after S1 closes (ns)"
    figure_edge_p1e_fall    "edge p1e fall, 10 to 90% (ns)"
    figure_edge_p1e_rise    "edge p1e rise (ns)"
    figure_edge_dummy_rise  "edge dummy_gate rise (ns)"
    figure_edge_p1_fall     "edge p1 fall (ns)"
    figure_edge_p1b_rise    "edge p1_b rise (ns)"
    figure_edge_p2_rise     "edge p2 rise (ns)"
    figure_edge_p2b_fall    "edge p2_b fall (ns)"
    figure_edge_reset_fall  "edge reset fall (ns)"
    figure_edge_selc_rise   "edge sel_c rise (ns)"
    figure_pd_current_low_na "power-down current, clk low (nA)"
    figure_pd_current_high_na "power-down current, clk high (nA)"
    figure_pd_vcm_current_na "vcm current in power-down (nA)"
    figure_pd_worst_gate_mv "worst switch gate off its rail in power-down (mV)"
}

# Run each corner in its own folder
set results {}
foreach corner $corners {
    if {![dict exists $corner_table $corner]} { puts stderr "phases: unknown corner $corner"; exit 2 }
    set dir [file join $out $corner]
    file delete -force $dir
    file mkdir $dir
    spit [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    set deck [file join $dir phases.sp]
    spit $deck "[header $corner].include $netlist\n.include $cells\n$body"
    puts "phases: running $corner"
    set log [ngspice phases $deck [file join $dir phases.log] {[Ee]rror|failed!|aborted}]
    foreach {name label} $names {
        if {![regexp -line "^$name = (\\S+)" $log -> value]} {
            puts stderr "phases: $corner printed no $name; see [file join $dir phases.log]"
            exit 1
        }
        dict set results $name $corner $value
    }
}

# Print the table
puts ""
puts [format "%-52s" "figure ([file tail $netlist])"][join [lmap c $corners {format %10s $c}] ""]
foreach {name label} $names {
    set line [format "%-52s" $label]
    foreach corner $corners {
        append line [format %10.3f [dict get $results $name $corner]]
    }
    puts $line
}
