# Test runner
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# Keep the totals, which the closing cleanup still holds
set ::passed 0
set ::failed 0
proc ::tcltest::cleanupTestsHook {} {
    set ::passed $::tcltest::numTests(Passed)
    set ::failed $::tcltest::numTests(Failed)
}
runAllTests
puts "tests: $::passed passed, $::failed failed"
exit [expr {$::failed > 0 || $::passed == 0}]
