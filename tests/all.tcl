# Test runner
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# Count the results of every file, since runAllTests resets them per file
set ::passed 0
set ::failed 0
proc ::tcltest::cleanupTestsHook {} {
    incr ::passed $::tcltest::numTests(Passed)
    incr ::failed $::tcltest::numTests(Failed)
}
runAllTests
puts "tests: $::passed passed, $::failed failed"
exit [expr {$::failed > 0 || $::passed == 0}]
