# Run times of a sign-off run, by bench
#
# Every run of a bench has its own folder, written from the start of the run
# to its end, so the span of its files' times is the run's wall time. Each
# run is one ngspice or Icarus thread, so on a machine with a free core for
# each of signoff's jobs the wall time stands for the CPU time.

namespace eval runtime {}

# Folders below top that hold a run (a *.log.cmd file)
proc runtime::runs {top} {
    set found {}
    set pending [list $top]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        if {[llength [glob -nocomplain -types f -directory $folder *.log.cmd]]} {
            lappend found $folder
        }
        lappend pending {*}[glob -nocomplain -types d -directory $folder *]
    }
    return [lsort $found]
}

# Span of the modification times of the files of one run, in seconds
proc runtime::span {folder} {
    set times {}
    foreach path [glob -nocomplain -types f -directory $folder *] {
        lappend times [file mtime $path]
    }
    if {[llength $times] < 2} {
        error "runtime: $folder holds fewer than two files"
    }
    return [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
}

# Seconds and run count by group: the run's folder less its last part, or
# the folder itself at the top (drc, lvs)
proc runtime::by_bench {top} {
    set table [dict create]
    set folders [runs $top]
    if {![llength $folders]} {
        error "runtime: no run under $top"
    }
    foreach folder $folders {
        set relative [string range $folder [string length $top]+1 end]
        set group [file dirname $relative]
        if {$group eq "."} { set group $relative }
        dict update table $group entry {
            if {![info exists entry]} { set entry {0 0} }
            lassign $entry seconds count
            set entry [list [expr {$seconds + [span $folder]}] [incr count]]
        }
    }
    return $table
}

# Print the table of one sign-off run folder
proc runtime::report {top} {
    set table [by_bench $top]
    set total 0
    puts [format "%-40s %5s %8s" "bench" "runs" "minutes"]
    foreach group [lsort [dict keys $table]] {
        lassign [dict get $table $group] seconds count
        set total [expr {$total + $seconds}]
        puts [format "%-40s %5d %8.1f" $group $count [expr {$seconds / 60.0}]]
    }
    puts [format "%-40s %5s %8.1f" "all runs" "" [expr {$total / 60.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/runtime.tcl build/signoff/NAME"
        exit 2
    }
    if {[catch {runtime::report [file normalize [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
