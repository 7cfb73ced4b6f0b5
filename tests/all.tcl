# tests/all.tcl -- runs every tests/*.test with tcltest
#
#   tclsh tests/all.tcl ?tcltest options?
#
# Prints tcltest's usual summary and exits 1 when any test failed or errored,
# when a test file could not be sourced (a syntax error, say), or when no
# test ran at all; 0 otherwise.  The files are sourced into this interpreter
# (-singleproc 1) so that their counts add up here; cleanupTestsHook reads
# them at each file's end and at runAllTests' final summary, before tcltest
# resets them.

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

set ::all_failed 0
set ::all_total  0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::all_failed [expr {max($::all_failed, $numTests(Failed))}]
    set ::all_total  [expr {max($::all_total,  $numTests(Total))}]
}

# runAllTests returns 1 when a file could not be sourced or a test failed
set file_trouble [runAllTests]
exit [expr {$file_trouble || $::all_failed > 0 || $::all_total == 0}]
