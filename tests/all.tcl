# =============================================================================
# all.tcl   Runs every test file, then the known misses
# =============================================================================

package require tcltest 2.5

# The measurement cases simulate their networks, so a machine without
# ngspice fails the suite here rather than in each case.
if {[auto_execok ngspice] eq ""} {
    puts stderr "all.tcl: ngspice is not on PATH, and the measurement cases need it"
    exit 1
}

# =============================================================================
# Known misses
# =============================================================================
# A test with the constraint knownMiss is skipped in the regular run and run
# once more after it, where its outcome is listed but never sets the exit
# status. The wrapper goes in before any file imports tcltest::test, and the
# original stays in the tcltest namespace, where its own helpers resolve.

namespace eval ::known {
    variable pass    regular    ;# regular or misses
    variable tests   {}         ;# file name ...
    variable outcome {}         ;# name outcome ...
}

rename ::tcltest::test ::tcltest::run_test

proc ::known::constraints {arguments} {
    if {[string match -* [lindex $arguments 0]] || [llength $arguments] <= 1} {
        if {[llength $arguments] == 1} { set arguments [lindex $arguments 0] }
        if {[dict exists $arguments -constraints]} {
            return [dict get $arguments -constraints]
        }
        return {}
    }
    if {[llength $arguments] == 3} { return [lindex $arguments 0] }
    return {}
}

proc ::tcltest::test {name description args} {
    set miss [expr {"knownMiss" in [::known::constraints $args]}]
    set call [list ::tcltest::run_test $name $description {*}$args]
    if {$::known::pass eq "regular"} {
        if {$miss} {
            lappend ::known::tests [info script] $name
            testConstraint knownMiss 0
        }
        return [uplevel 1 $call]
    }
    if {!$miss} { return }

    # outcome from the change in tcltest's counts
    variable numTests
    set before [array get numTests]
    testConstraint knownMiss 1
    uplevel 1 $call
    array set was $before
    if {$numTests(Failed) > $was(Failed)} {
        set result fails
    } elseif {$numTests(Passed) > $was(Passed)} {
        set result "passes now"
    } else {
        set result skipped
    }
    lappend ::known::outcome $name $result
    return
}

namespace import ::tcltest::*

# =============================================================================
# Regular run
# =============================================================================
# The files are sourced into this interpreter so that their counts add up
# here. The hook reads the counts at the end of each file, before tcltest
# resets them for the summary.

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

set ::all_failed 0
set ::all_ran    0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    if {$::known::pass ne "regular"} { return }
    set ::all_failed [expr {max($::all_failed, $numTests(Failed))}]
    set ::all_ran    [expr {max($::all_ran, $numTests(Total) - $numTests(Skipped))}]
}

set file_trouble [runAllTests]
set status [expr {$file_trouble || $::all_failed > 0 || $::all_ran == 0}]

# =============================================================================
# Known-miss run
# =============================================================================

set ::known::pass misses
set files {}
foreach {file name} $::known::tests {
    if {$file ni $files} { lappend files $file }
}
if {[llength $files]} {
    puts [outputChannel] "\nKnown misses, which do not set the exit status:"
}
foreach file $files {
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} msg]} {
        puts [outputChannel] "known misses in [file tail $file] could not run: $msg"
    }
}
foreach {file name} $::known::tests {
    set result "not run"
    if {[dict exists $::known::outcome $name]} {
        set result [dict get $::known::outcome $name]
    }
    puts [outputChannel] "known miss: $name ($result)"
}

exit $status
