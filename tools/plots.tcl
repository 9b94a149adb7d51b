# Datasheet plots

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require measure
namespace import measure::slurp measure::spit

lassign $argv runs mismatch out
if {$out eq ""} {
    puts stderr "usage: tclsh tools/plots.tcl RUNS MISMATCH_VALUES OUT_DIR"
    exit 1
}
file mkdir $out
set work [file join [file dirname $runs] plots_data]
file mkdir $work

# Read the figures a bench printed in one run folder
proc figures {log} {
    if {![file exists $log]} { error "plots: $log does not exist" }
    set result {}
    foreach line [split [slurp $log] \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} [string trim $line] -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Run gnuplot on a script
proc plot {name script} {
    global work
    set path [file join $work $name.gp]
    spit $path $script
    puts "plots: drawing $name"
    exec gnuplot $path 2>@1
}

set style {
set terminal pngcairo size 640,400 font "DejaVu Sans,10"
set grid lc rgb "#dddddd"
set key top left box opaque
}

# Draw the settling of gain 4
set raw [measure::raw::read [file join $runs settle tt settle.raw]]
set times [measure::raw::vector $raw time]
set output [measure::difference $raw v(outp) v(outn)]
set input [measure::difference $raw v(inpsrc) v(innsrc)]
set step [measure::crossing $times $input 0 rise 1.2e-6 1]
set final [measure::value_at $times $output [expr {$step + 880e-9}]]
set data ""
foreach t $times v $output {
    if {$t < $step - 20e-9 || $t > $step + 250e-9} continue
    set error [expr {max(abs($v - $final), 1e-6)}]
    append data [format "%.4f %.6f %.6e\n" [expr {($t - $step) * 1e9}] $v $error]
}
spit [file join $work settling.dat] $data
plot settling "$style
set output '[file join $out settling_g4.png]'
set multiplot layout 2,1
set ylabel 'outp - outn (V)'
set xrange \[-20:250\]
set yrange \[-0.6:0.6\]
plot '[file join $work settling.dat]' using 1:2 with lines lw 2 title 'gain 4, -0.5 to +0.5 V, tt'
set xlabel 'time after the input step (ns)'
set ylabel 'error (V)'
set logscale y
set format y '10^{%L}'
set yrange \[1e-5:1\]
set arrow from 160,1e-5 to 160,1 nohead dashtype 2 lc rgb 'red'
plot '[file join $work settling.dat]' using 1:3 with lines lw 2 title 'error', 0.001 dashtype 2 lc rgb 'red' title '0.1% of 1 V'
unset multiplot
"

# Draw the gain error against output level, transistors and model
set log [slurp [file join $runs model tt command.log]]
set parameters [figures [file join $runs model tt pga_model.params]]
set levels {0.5 -0.5 0.25 -0.125 0.375 -0.375 0 0.0625 -0.25 0.45}
set offset [expr {[dict get $parameters noise_gain] * [dict get $parameters offset]}]
set data ""
set k 2
foreach level $levels {
    if {![regexp "model: sample +$k transistors (\\S+) V, model (\\S+) V" $log -> transistors model]} {
        error "plots: no sample $k in the model bench's log"
    }
    if {$level != 0} {
        set input [expr {$level / 4.0}]
        append data [format "%.4f %.5f %.5f\n" [expr {$transistors}] \
            [expr {(($transistors - $offset) / (4 * $input) - 1) * 100}] \
            [expr {(($model - $offset) / (4 * $input) - 1) * 100}]]
    }
    incr k
}
spit [file join $work gain.dat] [join [lsort -real -index 0 [split [string trim $data] \n]] \n]
plot gain "$style
set output '[file join $out gain_error_g4.png]'
set xlabel 'output level, outp - outn (V)'
set ylabel 'gain error at gain 4 (%)'
set yrange \[-1.1:0.2\]
set key bottom left
plot '[file join $work gain.dat]' using 1:2 with linespoints lw 2 pt 7 title 'transistors, extracted core, tt', \\
     '' using 1:3 with lines dashtype 2 lw 2 title 'model, tt', -1 lc rgb 'red' dashtype 2 title 'limit'
"

# Draw the offsets before and after trim over the mismatch run, each corner
set before {}
set after {}
foreach line [split [slurp $mismatch] \n] {
    if {[regexp {^offset_untrimmed,(\w+) sample (\d+),([^,]+),} $line -> corner sample value]} {
        dict set before $corner $sample $value
    }
    if {[regexp {^offset_trimmed,(\w+) sample (\d+),([^,]+),} $line -> corner sample value]} {
        dict set after $corner $sample $value
    }
}
if {![dict size $before]} { error "plots: the mismatch values hold no untrimmed offsets" }
set series {}
set index 0
foreach corner [dict keys $before] {
    if {![dict exists $after $corner] || [dict size [dict get $before $corner]] != [dict size [dict get $after $corner]]} {
        error "plots: the mismatch values at $corner do not pair untrimmed and trimmed samples"
    }
    set data ""
    foreach sample [lsort -integer [dict keys [dict get $before $corner]]] {
        append data "$sample [dict get $before $corner $sample] [dict get $after $corner $sample]\n"
    }
    set path [file join $work offsets_$corner.dat]
    spit $path $data
    incr index
    lappend series "'$path' using 1:2 with points pt 7 ps 0.8 lc $index title 'before trim, $corner' noenhanced"
    lappend series "'$path' using 1:3 with points pt 4 ps 0.8 lc $index title 'after trim, $corner' noenhanced"
}
lappend series "1.0 lc rgb 'red' dashtype 2 title 'limit after trim'"
plot offsets "$style
set output '[file join $out offset_trim.png]'
set xlabel 'mismatch sample'
set ylabel '|input-referred offset| at gain 4 (mV)'
set yrange \[0:10\]
set key top right
plot [join $series {, }]
"

# Draw the DAC's transfer
set transfer [figures [file join $runs trimdac tt run.log]]
set data ""
for {set code 0} {$code < 32} {incr code} {
    if {![dict exists $transfer transfer_mv_code$code]} { error "plots: no transfer at code $code" }
    append data "$code [dict get $transfer transfer_mv_code$code]\n"
}
spit [file join $work transfer.dat] $data
plot transfer "$style
set output '[file join $out dac_transfer.png]'
set xlabel 'trim code'
set ylabel 'offset added at the OTA input (mV)'
set xrange \[-1:32\]
set key top right
plot '[file join $work transfer.dat]' using 1:2 with linespoints lw 2 pt 7 ps 0.6 title 'trim DAC, extracted core, tt'
"
puts "plots: wrote [llength [glob -directory $out *.png]] plots in $out"
