# Model bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require measure

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VCM} {
    if {![info exists env($name)]} { puts stderr "model: $name is not set"; exit 1 }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vcm $env(SIGNOFF_VCM)

namespace import measure::slurp measure::spit measure::ngspice

set period 400e-9
set release 100e-9

# Rising edge of clk that opens the p2 of period k
proc p2_start {k} { return [expr {$k * $::period + $::period / 2}] }

# End of the p2 of period k, where the ADC samples
proc sample_time {k} { return [expr {($k + 1) * $::period - 2e-9}] }

# A schedule: clock edges, inputs, code and search, all in time order.
# Every period is ordinary unless listed in long, whose p2 lasts that long.
proc schedule {periods long inputs codes searches} {
    set clock {0 0}
    set t 0
    for {set k 0} {$k < $periods} {incr k} {
        set rise [expr {$t + $::period / 2}]
        set high [expr {[dict exists $long $k] ? [dict get $long $k] : $::period / 2}]
        lappend clock $rise 1 [expr {$rise + $high}] 0
        set t [expr {$rise + $high}]
    }
    return [dict create clock $clock inputs $inputs codes $codes searches $searches stop [expr {$t + 20e-9}]]
}

# ADC track while clk is high, 3 ns after it rises to 2 ns before it falls
proc track_changes {clock sense} {
    set changes [list 0 [expr {!$sense}]]
    foreach {at level} [lrange $clock 2 end] {
        set shifted [expr {$level ? $at + 3e-9 : $at - 2e-9}]
        lappend changes $shifted [expr {$level ? $sense : !$sense}]
    }
    return $changes
}

# Transistor run of a schedule
proc run_transistors {name schedule} {
    global root dir vdd vcm env release
    set deck [file join $dir $name.sp]
    set raw [file join $dir $name.raw]
    file delete -force $raw

    set clock [dict get $schedule clock]
    set stimulus ""
    append stimulus "vclk clksrc 0 [measure::logic_pwl $clock $vdd]\n"
    append stimulus "vtrack track 0 [measure::logic_pwl [track_changes $clock 1] $vdd]\n"
    append stimulus "vtrackb track_b 0 [measure::logic_pwl [track_changes $clock 0] $vdd]\n"
    append stimulus "vpd pdsrc 0 [measure::logic_pwl [list 0 1 $release 0] $vdd]\n"
    foreach side {p n} sign {1 -1} {
        set changes [list 0 $vcm]
        foreach {at difference} [dict get $schedule inputs] {
            lappend changes $at [expr {$vcm + $sign * $difference / 2.0}]
        }
        append stimulus "vin${side} in${side}src 0 [measure::pwl $changes]\n"
    }
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set changes {}
        foreach {at code} [dict get $schedule codes] { lappend changes $at [expr {($code >> $bit) & 1}] }
        append stimulus "vc${bit} c${bit}src 0 [measure::logic_pwl $changes $vdd]\n"
    }
    append stimulus "vsearch searchsrc 0 [measure::logic_pwl [dict get $schedule searches] $vdd]\n"

    set text "model $name: the amplifier on transistors for the model\n"
    append text [slurp $env(SIGNOFF_HEADER)] "\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    append text ".include [file join $root spice pga.spice]\n"
    append text ".include [file join $root spice bench_parts.spice]\n"
    set body [slurp [file join $root benches include model_deck.spice]]
    append text [string map [list @STIMULUS@ $stimulus @STOP@ [dict get $schedule stop] @RAW@ $raw] $body]
    spit $deck $text

    puts "model: running $name on transistors"
    set start [clock milliseconds]
    ngspice model $deck [file join $dir $name.log] {[Ee]rror}
    puts [format "model: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [measure::raw::read $raw]
}

# Output difference, common mode and summing-node difference at the end of a p2
proc sampled {raw k what} {
    set times [measure::raw::vector $raw time]
    set at [sample_time $k]
    switch $what {
        output { return [measure::value_at $times [measure::difference $raw v(outp) v(outn)] $at] }
        summing { return [measure::value_at $times [measure::difference $raw v(xpga.xp) v(xpga.xn)] $at] }
        common {
            set p [measure::value_at $times [measure::raw::vector $raw v(outp)] $at]
            set n [measure::value_at $times [measure::raw::vector $raw v(outn)] $at]
            set c [measure::value_at $times [measure::raw::vector $raw v(vcm)] $at]
            return [expr {($p + $n) / 2 - $c}]
        }
    }
    error "model: no sample of $what"
}

# Input in the p2 of given periods, 5 ns into the phase and back 5 ns into p1
proc input_changes {levels} {
    set changes {}
    foreach {k difference} $levels {
        lappend changes [expr {[p2_start $k] + 5e-9}] $difference [expr {[p2_start $k] + 205e-9}] 0
    }
    return $changes
}

# Characterise: wake in period 0, offset at codes 16, 0, 31 and 16 with the
# search cell (periods 1 to 8), gain at +-0.1 V (9 to 12), then a long p2
# with a full-scale step 500 ns into it (13)
set fs 0.125
set long_p2 1.4e-6
set step_at [expr {[p2_start 13] + 505e-9}]
set inputs [input_changes {9 0.1 10 -0.1 11 0.1 12 -0.1}]
lappend inputs [expr {[p2_start 13] + 5e-9}] -$fs $step_at $fs
set codes [list 0 16 [expr {3 * $period + 50e-9}] 0 [expr {5 * $period + 50e-9}] 31 [expr {7 * $period + 50e-9}] 16]
set searches [list 0 0 [expr {7 * $period + 50e-9}] 1 [expr {9 * $period + 50e-9}] 0]
set characterise [schedule 14 [dict create 13 $long_p2] $inputs $codes $searches]

# Agreement: gain 4, code 16, output levels across the swing from period 2
set levels {0.5 -0.5 0.25 -0.125 0.375 -0.375 0 0.0625 -0.25 0.45}
set agreement_inputs {}
set k 2
foreach level $levels {
    lappend agreement_inputs $k [expr {$level / 4.0}]
    incr k
}
set compared [expr {$k}]
set agree [schedule $compared {} [input_changes $agreement_inputs] {0 16} {0 0}]

if {[catch {
    set raw [run_transistors characterise $characterise]
    set times [measure::raw::vector $raw time]

    # Offset against code, referred to the OTA input by the noise gain
    set mean {apply {{raw a b what} { expr {([sampled $raw $a $what] + [sampled $raw $b $what]) / 2} }}}
    foreach {name a b} {mid 1 2 low 3 4 high 5 6 search 7 8} {
        set offset_out($name) [{*}$mean $raw $a $b output]
        set summing($name) [{*}$mean $raw $a $b summing]
        puts [format "model: output offset %-6s %+.4f mV" $name [expr {$offset_out($name) * 1e3}]]
    }
    set reach [measure::trim_reach \
        [dict create output $offset_out(low) summing $summing(low)] \
        [dict create output $offset_out(high) summing $summing(high)]]
    set noise_gain [dict get $reach noise_gain]
    set offset [expr {$offset_out(mid) / $noise_gain}]
    set lsb [expr {($offset_out(high) - $offset_out(low)) / 31.0 / $noise_gain}]
    set search_step [expr {($offset_out(search) - $offset_out(mid)) / $noise_gain}]
    set output_cm [expr {([sampled $raw 1 common] + [sampled $raw 2 common]) / 2}]

    # Gain at gain 4 from +-0.1 V about the offset
    set slope [expr {(([sampled $raw 9 output] - [sampled $raw 10 output])
                    + ([sampled $raw 11 output] - [sampled $raw 12 output])) / (4 * 0.1)}]
    set gain_error [expr {$slope / 4 - 1}]

    # Slew and time constant of the full-scale step in the long p2
    set output_trace [measure::difference $raw v(outp) v(outn)]
    set end [expr {[p2_start 13] + $long_p2 - 5e-9}]
    set span [expr {[measure::value_at $times $output_trace $end]
                  - [measure::value_at $times $output_trace [expr {$step_at - 2e-9}]]}]
    if {$span < 0.8} { error "the long p2 step spans only $span V" }
    set slew [measure::slew $times $output_trace $step_at [expr {$step_at + 100e-9}] 2e-9]
    set tau [measure::time_constant $times $output_trace $step_at $end]

    # Bias ready: vbn within 0.5% of its final level from here on
    set ready [measure::settled_from $times [measure::raw::vector $raw v(xpga.vbn)] 0.005]
    if {$ready eq "" || $ready <= $release} { error "vbn never settles after pd falls" }
    set ready [expr {$ready - $release}]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# Write the parameter file
set parameters [file join $dir pga_model.params]
set text ""
append text [format "gain_error = %.6e\n" $gain_error]
append text [format "tau_ns = %.4f\n" [expr {$tau * 1e9}]]
append text [format "slew_v_ns = %.6f\n" [expr {$slew * 1e-9}]]
append text [format "noise_gain = %.5f\n" $noise_gain]
append text [format "offset = %.6e\n" $offset]
append text [format "lsb = %.6e\n" $lsb]
append text [format "search_step = %.6e\n" $search_step]
append text [format "output_cm = %.6e\n" $output_cm]
append text [format "ready_ns = %.2f\n" [expr {$ready * 1e9}]]
spit $parameters $text
puts "model: parameters from the transistors, in $parameters"
foreach line [split [string trim $text] \n] { puts "model:   $line" }

# Gain 8 needs no run of its own: group D adds 4 Cu to the inverse feedback
# factor, which scales the gain error and the time constant in the model
set noise_gain8 [expr {$noise_gain + 4.0}]
set scale8 [expr {$noise_gain8 / $noise_gain}]
puts [format "model: gain 8 in the model: noise gain %.4f, gain error %.4f%%, time constant %.3f ns, slew as at gain 4" \
    $noise_gain8 [expr {$gain_error * $scale8 * 100}] [expr {$tau * $scale8 * 1e9}]]

# Transistors on the agreement schedule
if {[catch {
    set raw [run_transistors agreement $agree]
    set transistor_samples {}
    for {set k 2} {$k < $compared} {incr k} { lappend transistor_samples [sampled $raw $k output] }
} message]} {
    puts stderr "model: $message"
    exit 1
}

# The model on the same schedule
proc model_testbench {schedule first last} {
    global vcm release
    set events {}
    foreach {at level} [lrange [dict get $schedule clock] 2 end] { lappend events $at "clk = 1'b$level;" }
    lappend events $release "pd = 1'b0;"
    foreach {at difference} [dict get $schedule inputs] {
        lappend events $at [format "inp = %.9f; inn = %.9f;" [expr {$vcm + $difference / 2.0}] [expr {$vcm - $difference / 2.0}]]
    }
    for {set k $first} {$k < $last} {incr k} {
        lappend events [sample_time $k] "\$display(\"sample $k = %.9e\", outp - outn);"
    }
    lappend events [dict get $schedule stop] "\$finish;"

    set sorted [lsort -real -stride 2 -index 0 $events]
    set text "`timescale 1ns / 1ps\nmodule model_tb;\n"
    append text "    real inp, inn, vcm, outp, outn;\n"
    append text "    logic clk, pd, decision, search, trim_mode, out_reset;\n"
    append text "    logic \[1:0\] g;\n    logic \[4:0\] code;\n"
    append text "    pga_model model (.*);\n\n"
    append text "    initial begin\n"
    append text "        vcm = $vcm; inp = $vcm; inn = $vcm;\n"
    append text "        clk = 1'b0; pd = 1'b1; g = 2'b10; code = 5'b10000;\n"
    append text "        search = 1'b0; trim_mode = 1'b0; out_reset = 1'b0;\n"
    set now 0
    foreach {at action} $sorted {
        append text [format "        #%.3f %s\n" [expr {($at - $now) * 1e9}] $action]
        set now $at
    }
    append text "    end\nendmodule\n"
    return $text
}

set testbench [file join $dir model_tb.sv]
set vvp [file join $dir model_tb.vvp]
spit $testbench [model_testbench $agree 2 $compared]
puts "model: running the model on the agreement schedule"
if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl pga_model.sv] $testbench 2>@1} message]} {
    puts stderr "model: iverilog failed: $message"
    exit 1
}
if {[catch {exec vvp -n $vvp +pga_params=$parameters} output]} {
    puts stderr "model: the model run failed: $output"
    exit 1
}
set model_samples {}
foreach line [split $output \n] {
    if {[regexp {^sample (\d+) = (\S+)$} $line -> k value]} { lappend model_samples $value }
}

# Compare the settled outputs
set k 2
foreach model_value $model_samples transistor_value $transistor_samples {
    puts [format "model: sample %2d transistors %+.5f V, model %+.5f V, difference %+.3f mV" \
        $k $transistor_value $model_value [expr {($model_value - $transistor_value) * 1e3}]]
    incr k
}
if {[catch {measure::worst_difference $model_samples $transistor_samples} worst]} {
    puts stderr "model: $worst"
    exit 1
}

# Figures, from the transistor runs and the model
puts [format "gain_error_pct = %.4f" [expr {$gain_error * 100}]]
puts [format "tau_ns = %.3f" [expr {$tau * 1e9}]]
puts [format "slew_v_us = %.2f" [expr {$slew * 1e-6}]]
puts [format "noise_gain = %.4f" $noise_gain]
puts [format "offset_mv = %.4f" [expr {$offset * 1e3}]]
puts [format "lsb_mv = %.4f" [expr {abs($lsb) * 1e3}]]
puts [format "ready_us = %.3f" [expr {$ready * 1e6}]]
puts [format "settled_diff_mv = %.4f" [expr {$worst * 1e3}]]
