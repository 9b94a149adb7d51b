# Tests of the run-time table
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools runtime.tcl]

# Write a run folder whose files span the given seconds
proc make_run {folder seconds} {
    file mkdir $folder
    set start 1700000000
    foreach name {run.log.cmd run.sp run.log} at [list $start $start [expr {$start + $seconds}]] {
        set path [file join $folder $name]
        set channel [open $path w]
        puts $channel $name
        close $channel
        file mtime $path $at
    }
}

set top [makeDirectory runtime_top]

test runtime-sums {sums the spans of the runs of each bench} -setup {
    make_run [file join $top spec trim tt] 70
    make_run [file join $top spec trim ss_cold_sample_1] 130
    make_run [file join $top spec gain tt] 20
    make_run [file join $top drc] 12
} -body {
    runtime::by_bench $top
} -cleanup {
    file delete -force {*}[glob -nocomplain -directory $top *]
} -result {drc {12 1} spec/gain {20 1} spec/trim {200 2}}

test runtime-order {the same table whichever run is written first} -setup {
    make_run [file join $top spec trim ss_cold_sample_1] 130
    make_run [file join $top spec trim tt] 70
} -body {
    dict get [runtime::by_bench $top] spec/trim
} -cleanup {
    file delete -force {*}[glob -nocomplain -directory $top *]
} -result {200 2}

test runtime-empty {a folder with no run fails} -body {
    runtime::by_bench $top
} -returnCodes error -result "runtime: no run under $top"

test runtime-missing {a missing folder fails} -body {
    runtime::by_bench [file join $top missing]
} -returnCodes error -match glob -result {runtime: no run under *}

test runtime-one-file {a run folder with its command line alone fails} -setup {
    file mkdir [file join $top spec gain tt]
    close [open [file join $top spec gain tt run.log.cmd] w]
} -body {
    runtime::by_bench $top
} -cleanup {
    file delete -force {*}[glob -nocomplain -directory $top *]
} -returnCodes error -match glob -result {*fewer than two files}

removeDirectory runtime_top
cleanupTests
