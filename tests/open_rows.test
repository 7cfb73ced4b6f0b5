# =============================================================================
# open_rows.test   Tests of meas/open_rows.tcl on small sim logs
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::open_rows_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        ka_open_rows_test.[pid]]
    file delete -force $tmp
    file mkdir $tmp
}

# {status output} of the script on a log written from lines and a pending file
proc open_rows_test::run {lines {pending or_pending}} {
    variable root
    variable cases
    variable tmp
    set log [file join $tmp sim.log]
    set channel [open $log w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set status [catch {exec [info nameofexecutable] [file join $root meas open_rows.tcl] \
                           $log [file join $cases $pending] 2>@1} output]
    list $status $output
}

proc open_rows_test::lines {} {
    variable cases
    set channel [open [file join $cases or_sim.log]]
    set text [read $channel]
    close $channel
    split [string trimright $text \n] \n
}

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

test open-rows-pending {a missed row on the pending list is printed as open} -body {
    lassign [open_rows_test::run [open_rows_test::lines]] status output
    list $status [regexp {^open: expansion_low, missed and pending: 2.44 dB at tt} $output]
} -result {0 1}

test open-rows-not-pending {a missed row off the pending list fails} -body {
    set lines [open_rows_test::lines]
    lappend lines "row s11_low, missed: -7.5 dB (at most -8) at slow_cold"
    lassign [open_rows_test::run $lines] status output
    list $status [string match "*failed: s11_low, missed and not pending*" $output]
} -result {1 1}

test open-rows-other-config {a pending row of another configuration does not cover this one} -body {
    set lines [open_rows_test::lines]
    lappend lines "row stage1_shift, missed: 2 % (at most 1) at tt"
    lassign [open_rows_test::run $lines] status output
    list $status [string match "*failed: stage1_shift, missed and not pending*" $output]
} -result {1 1}

test open-rows-not-measured {a row that a bench could not measure fails, pending or not} -body {
    set lines [open_rows_test::lines]
    lappend lines "row expansion_low, not measured: 1 of 1 runs gave no value"
    lassign [open_rows_test::run $lines] status output
    list $status [string match "*failed: expansion_low, not measured*" $output]
} -result {1 1}

test open-rows-empty {a log without a judged row fails} -body {
    lassign [open_rows_test::run {"Not a sign-off."}] status output
    list $status [string match "*no row was judged*" $output]
} -result {1 1}

test open-rows-missing-pending {a missing pending list fails} -body {
    lassign [open_rows_test::run [open_rows_test::lines] or_none] status output
    list $status [string match "*or_none: no such file*" $output]
} -result {1 1}

file delete -force $open_rows_test::tmp
cleanupTests
