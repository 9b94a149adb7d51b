# Trim bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require measure

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_SEED SIGNOFF_VCM} {
    if {![info exists env($name)]} { puts stderr "trim: $name is not set"; exit 1 }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)

namespace import measure::slurp measure::spit measure::ngspice

# Compile the logic for d_cosim
puts "trim: compiling rtl/pga_trim.sv for d_cosim"
set vvp [file join $dir pga_trim.vvp]
if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl pga_trim.sv] 2>@1} message]} {
    puts stderr "trim: iverilog failed: $message"
    exit 1
}

# The same sample's header at the typical corner
proc typical_header {text} {
    set rules {
        {parameters_fet_\w+\.spice} parameters_fet_tt.spice
        {parameters_res_\w+\.spice} parameters_res_nom.spice
        {parameters_cap_\w+\.spice} parameters_cap_nom.spice
        {corners/\w+\.spice} corners/tt.spice
        {corners/\w+/specialized_cells} corners/tt/specialized_cells
        {rescap/res_[a-z]+__cap_[a-z]+} rescap/res_typical__cap_typical
        {(?n)^\.temp .*$} {.temp 27}
        {(?n)^\.param vdd=.*$} {.param vdd=1.8}
    }
    foreach {pattern replacement} $rules {
        if {![regsub -all $pattern $text $replacement text]} {
            error "trim: the header has no line for $pattern"
        }
    }
    return $text
}

# Rising edge of clk that opens the p2 of period k
proc p2_start {k} { return [expr {$k * 400e-9 + 200e-9}] }

# Write and run one deck. Inputs hold a schedule of the periods; the deck
# writes its raw file and the code pins at the end.
proc run_deck {name header schedule} {
    global root dir vdd vvp env
    set deck [file join $dir $name.sp]
    set raw [file join $dir $name.raw]
    set log [file join $dir $name.log]
    file delete -force $raw

    set code_changes [dict get $schedule code_in]
    set body [slurp [file join $root benches include trim_deck.spice]]
    set stimulus ""
    append stimulus "vtrimsrc trimsrc 0 [measure::logic_pwl [dict get $schedule trim] $vdd]\n"
    append stimulus "vloadsrc loadsrc 0 [measure::logic_pwl [dict get $schedule code_load] $vdd]\n"
    append stimulus "vinpsrc inpsrc 0 [dict get $schedule inp]\n"
    append stimulus "vinnsrc innsrc 0 [dict get $schedule inn]\n"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set changes {}
        foreach {at code} $code_changes { lappend changes $at [expr {($code >> $bit) & 1}] }
        append stimulus "vci${bit}src ci${bit}src 0 [measure::logic_pwl $changes $vdd]\n"
    }
    set stop [dict get $schedule stop]
    set text "trim $name: offset search with the trim logic in d_cosim\n"
    append text [slurp $header] "\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    append text ".include [file join $root spice pga.spice]\n"
    append text ".include [file join $root spice bench_parts.spice]\n"

    # Name the logic without its folder, because ngspice lowercases the
    # model line and a folder with capitals would hide the file; ngspice
    # runs in the run folder, where vvp looks for it
    append text ".model trim_logic d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\]\n"
    append text [string map [list @STIMULUS@ $stimulus @STOP@ $stop @RAW@ $raw] $body]
    spit $deck $text

    puts "trim: running $name"
    set start [clock milliseconds]
    # Fail also on vvp not finding the logic
    ngspice trim $deck $log {[Ee]rror|Unable to open input file}
    puts [format "trim: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [measure::raw::read $raw]
}

# Code held on the pins at a time, read from the buffered code outputs
proc code_at {raw at vdd} {
    set times [measure::raw::vector $raw time]
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [measure::value_at $times [measure::raw::vector $raw v(code$bit)] $at]
        set code [expr {($code << 1) | ($level > $vdd / 2)}]
    }
    return $code
}

# Output sample of period k, at the end of its p2
proc sample {raw k} {
    set times [measure::raw::vector $raw time]
    set at [expr {($k + 1) * 400e-9 - 2e-9}]
    return [measure::value_at $times [measure::difference $raw v(outp) v(outn)] $at]
}

# Output common mode off vcm at the end of the p2 of period k
proc common_mode {raw k} {
    set times [measure::raw::vector $raw time]
    set at [expr {($k + 1) * 400e-9 - 2e-9}]
    set p [measure::value_at $times [measure::raw::vector $raw v(outp)] $at]
    set n [measure::value_at $times [measure::raw::vector $raw v(outn)] $at]
    set c [measure::value_at $times [measure::raw::vector $raw v(vcm)] $at]
    return [expr {($p + $n) / 2 - $c}]
}

# Time the trim logic raised done
proc done_time {raw vdd} {
    set times [measure::raw::vector $raw time]
    return [measure::crossing $times [measure::raw::vector $raw v(done)] [expr {$vdd / 2}] rise 0]
}

# Input in p2 of given periods, differential about vcm, 5 ns into the phase
proc input_pwl {steps sign} {
    global env
    set vcm $env(SIGNOFF_VCM)
    set points [list 0 $vcm]
    foreach {k dv} $steps {
        set on [expr {[p2_start $k] * 1e9 + 5}]
        set off [expr {[p2_start $k] * 1e9 + 205}]
        set level [expr {$vcm + $sign * $dv / 2.0}]
        lappend points ${on}n $vcm [expr {$on + 1}]n $level ${off}n $level [expr {$off + 1}]n $vcm
    }
    return "PWL([join $points])"
}

# Schedule: wake in periods 0 and 1, untrimmed offset in 2 and 3, trim
# request at 1.65 us, search done at 6.6 us; then the trimmed offset (17),
# both swing ends at gain 4 (18, 19), the typical code (21), code 0 (23)
# and code 31 (25). A loaded code takes effect at the clock edge that opens
# the p2 before the one read.
set trimmed 17
set high_end [expr {$trimmed + 1}]
set low_end [expr {$trimmed + 2}]
set typical_period [expr {$trimmed + 4}]
set zero_period [expr {$trimmed + 6}]
set full_period [expr {$trimmed + 8}]
set fs 0.125

# Search alone, stopped once the trimmed period begins
set search_only [dict create trim {1.65e-6 1 2.2e-6 0} code_load {} code_in {0 0} \
    inp [input_pwl {} 1] inn [input_pwl {} -1] stop [p2_start $trimmed]]

# Repeat the search at tt with the same mismatch sample, for the code
# trimmed at typical
if {$corner ne "tt"} {
    set header_tt [file join $dir header_tt.spice]
    if {[catch {spit $header_tt [typical_header [slurp $env(SIGNOFF_HEADER)]]} message]} {
        puts stderr $message
        exit 1
    }
    set saved_vdd $vdd
    set vdd 1.8
    set raw_tt [run_deck search_tt $header_tt $search_only]
    set vdd $saved_vdd
    if {[catch {done_time $raw_tt 1.8} done_tt] || $done_tt > [p2_start $trimmed] - 200e-9} {
        puts stderr "trim: the search at tt did not finish before period $trimmed"
        exit 1
    }
    set code_tt [code_at $raw_tt [expr {[p2_start $trimmed] - 10e-9}] 1.8]
    puts "trim_code_tt = $code_tt"
}

# Load a code for the p2 of period k
proc load_code {k code} {
    global loads codes
    lappend loads [expr {[p2_start [expr {$k - 1}]] - 100e-9}] 1 [expr {[p2_start [expr {$k - 1}]] + 100e-9}] 0
    lappend codes [expr {[p2_start [expr {$k - 1}]] - 150e-9}] $code
}

set loads {}
set codes {0 0}
if {$corner ne "tt"} { load_code $typical_period $code_tt }
load_code $zero_period 0
load_code $full_period 31
set steps [list $high_end $fs $low_end -$fs]
set full [dict create trim {1.65e-6 1 2.2e-6 0} code_load $loads code_in $codes \
    inp [input_pwl $steps 1] inn [input_pwl $steps -1] stop [expr {($full_period + 1) * 400e-9}]]
set raw [run_deck trim $env(SIGNOFF_HEADER) $full]

# Check the search finished before the trimmed offset is read
if {[catch {done_time $raw $vdd} done]} {
    puts stderr "trim: the search never finished"
    exit 1
}
if {$done > [p2_start $trimmed] - 200e-9} {
    puts stderr "trim: the search finished at $done, too late for period $trimmed"
    exit 1
}
set code [code_at $raw [p2_start $trimmed] $vdd]
puts [format "trim: search done at %.2f us, code %d" [expr {$done * 1e6}] $code]
puts "trim_code = $code"

# Offsets at gain 4, referred to the input
set untrimmed [measure::offset [list [sample $raw 2] [sample $raw 3]] 4]
set trimmed_offset [expr {[sample $raw $trimmed] / 4}]
set typical [expr {[sample $raw $typical_period] / 4}]
puts [format "untrimmed_mv = %.4f" [expr {abs($untrimmed) * 1e3}]]
puts [format "offset_mv = %.4f" [expr {abs($trimmed_offset) * 1e3}]]
puts [format "typcode_offset_mv = %.4f" [expr {abs($typical) * 1e3}]]
puts [format "offset_signed_mv = %.4f" [expr {$trimmed_offset * 1e3}]]

# Gain error toward each swing end, about the trimmed offset
set output_offset [sample $raw $trimmed]
set high [expr {([sample $raw $high_end] - $output_offset) / (4 * $fs) - 1}]
set low [expr {([sample $raw $low_end] - $output_offset) / (-4 * $fs) - 1}]
puts [format "gain_err_high_pct = %.4f" [expr {$high * 100}]]
puts [format "gain_err_low_pct = %.4f" [expr {$low * 100}]]
puts [format "gain_err_ends_pct = %.4f" [expr {max(abs($high), abs($low)) * 100}]]
set cm [measure::worst_magnitude [list [common_mode $raw $high_end] [common_mode $raw $low_end]]]
puts [format "cm_excursion_mv = %.3f" [expr {abs($cm) * 1e3}]]

# Summing-node difference at the end of the p2 of period k
proc summing {raw k} {
    set times [measure::raw::vector $raw time]
    set at [expr {($k + 1) * 400e-9 - 2e-9}]
    return [measure::value_at $times [measure::difference $raw v(xpga.xp) v(xpga.xn)] $at]
}

# Reach of the DAC in this sample, referred to the OTA input. The noise gain
# is the output step between codes 0 and 31 over the summing nodes' step,
# both measured here, so that a DAC of the wrong strength moves the figure.
if {[catch {
    measure::trim_reach [dict create output [sample $raw $zero_period] summing [summing $raw $zero_period]] \
        [dict create output [sample $raw $full_period] summing [summing $raw $full_period]]
} reach]} {
    puts stderr "trim: $reach"
    exit 1
}
puts [format "noise_gain = %.3f" [dict get $reach noise_gain]]
puts [format "dac_span_mv = %.4f" [expr {[dict get $reach span] * 1e3}]]
puts [format "reach_margin_mv = %.4f" [expr {[dict get $reach reach] * 1e3}]]
