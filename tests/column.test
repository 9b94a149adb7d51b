# Tests of the column-source table
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools column_source.tcl]

set spec [makeDirectory column_spec]

# Write one run's post.log
proc make_run {name text} {
    set folder [file join $::spec settle $name]
    file mkdir $folder
    if {$text ne ""} {
        set channel [open [file join $folder post.log] w]
        puts $channel $text
        close $channel
    }
}

proc clear {} { file delete -force [file join $::spec settle] }

test column-value {reads SI suffixes} -body {
    list [column::value 10k] [column::value 2p] [column::value 0.0] [column::value 1MEG]
} -result {10000.0 2e-12 0.0 1000000.0}

test column-value-garbled {an unreadable value fails} -body {
    column::value 5kohm
} -returnCodes error -result {column: cannot read the value 5kohm}

test column-run {a run's figure, or the last line of a failed one} -setup {
    make_run ss_cold_cline_1p_rsrc_2k "settle: reading x\nsettle_ns = 150.250\ng8_settle_ns = 240.1"
    make_run tt_cline_2p_rsrc_10k "settle: reading x\nsettle: the signal is still moving at the end of the window"
    make_run tt_cline_0.0_rsrc_1k ""
} -body {
    column::runs $spec
} -cleanup clear -result {{ss_cold 2k 1p 150.250 {}} {tt 1k 0.0 {} {no post.log: the simulation did not finish}} {tt 10k 2p {} {settle: the signal is still moving at the end of the window}}}

test column-largest {the largest resistance below the limit, in numeric order} -body {
    column::largest {
        {ss_cold 10k 0.0 171 {}} {ss_cold 1k 0.0 150 {}} {ss_cold 5k 0.0 158 {}} {ss_cold 2k 0.0 155 {}}
        {ss_cold 1k 2p 155 {}} {ss_cold 2k 2p {} {moving}} {ss_cold 5k 2p 159 {}}
        {tt 10k 0.0 120 {}}
    } ss_cold 160
} -result {0.0 5k 2p 1k}

test column-largest-none {no resistance holds the limit} -body {
    column::largest {{ss_cold 1k 1p 161 {}}} ss_cold 160
} -result {1p none}

test column-empty {a folder with no run fails} -body {
    column::runs $spec
} -returnCodes error -match glob -result {column: no run under *}

test column-foreign {a folder of another sweep fails} -setup {
    make_run tt_vdd_1.62 "settle_ns = 110"
} -body {
    column::runs $spec
} -cleanup clear -returnCodes error -result {column: tt_vdd_1.62 is not a run of the column-source sweep}

removeDirectory column_spec
cleanupTests
