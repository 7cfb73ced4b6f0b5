# =============================================================================
# logic_bench.test   Tests of the logic bench's log reading and failures
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::lb {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        ka_logic_bench_test.[pid]]
    file delete -force $tmp
    file mkdir $tmp
}
source [file join $lb::root benches logic.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc lb::parse {name} {
    variable cases
    parse_log [rf::slurp [file join $cases $name]]
}

proc lb::fails {script pattern} {
    if {![catch {uplevel 1 $script} msg]} { return "no failure" }
    if {![regexp -- $pattern $msg]} { return "wrong message: $msg" }
    return ""
}

# A copy of the files that the bench reads, with a stand-in testbench from
# tests/cases in place of rtl/range_loop_tb.sv.
proc lb::tree {name testbench} {
    variable root
    variable cases
    variable tmp
    set top [file join $tmp $name]
    file delete -force $top
    foreach path {benches/logic.tcl meas/rf.tcl model/ka_driver.sv model/envelope.svh rtl/range_ctrl.sv} {
        file mkdir [file join $top [file dirname $path]]
        file copy [file join $root $path] [file join $top $path]
    }
    file copy [file join $cases $testbench] [file join $top rtl range_loop_tb.sv]
    return $top
}

# Runs the bench of a tree, with PATH replaced when path is given. Returns a
# dict: code, out and err.
proc lb::run {top {path ""}} {
    global env
    set saved $env(PATH)
    if {$path ne ""} { set env(PATH) $path }
    set env(SIGNOFF_DIR) [file join $top run]
    set outfile [file join $top stdout.txt]
    set errfile [file join $top stderr.txt]
    set failed [catch {exec [info nameofexecutable] [file join $top benches logic.tcl] \
                           > $outfile 2> $errfile} msg opts]
    set env(PATH) $saved
    unset env(SIGNOFF_DIR)
    set code 0
    if {$failed} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "could not run the bench: $msg" }
        set code [lindex $ec 2]
    }
    dict create code $code out [string trim [rf::slurp $outfile]] err [string trim [rf::slurp $errfile]]
}

# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------

test logic-bench-parse-misses {failures count MISS lines, unknowns add up the reset test's counts} -body {
    set result [lb::parse logic_misses.log]
    list [dict get $result logic_failures] [dict get $result reset_unknowns] [dict get $result missed]
} -result {2 3 {unknown-power-up-released-range_sel detector-trip-up-dbm step-hold-0-weak-edges unknown-loop-released-sel_high}}

test logic-bench-parse-pass {a log without misses gives zeros} -body {
    set result [lb::parse logic_pass.log]
    list [dict get $result logic_failures] [dict get $result reset_unknowns] [dict get $result missed]
} -result {0 0 {}}

test logic-bench-no-end {a log that stops before its end line fails} -body {
    lb::fails {lb::parse logic_no_end.log} {ended without its end line}
} -result {}

test logic-bench-garbled {a MISS line without its wanted value fails} -body {
    lb::fails {lb::parse logic_garbled.log} {unexpected line "MISS  step-hold-0-strong-edges +5"}
} -result {}

test logic-bench-count-disagrees {an end line that disagrees with the checks fails} -body {
    lb::fails {lb::parse logic_count_disagrees.log} {end line gives 0 failures and 2 unknowns, the checks 1 and 2}
} -result {}

test logic-bench-empty {an empty log fails} -body {
    lb::fails {parse_log ""} {ended without its end line}
} -result {}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

test logic-bench-run-known {a testbench with one miss and two unknowns gives those figures} -body {
    set result [lb::run [lb::tree known logic_known_tb.sv]]
    list [dict get $result code] [dict get $result out] [dict get $result err]
} -result {0 {logic_failures = 1
reset_unknowns = 2} {logic: MISS unknown-power-up-released-sel_high
logic: MISS step-hold-0-weak-edges}}

test logic-bench-no-iverilog {a PATH without iverilog fails and prints no figure} -body {
    set result [lb::run [lb::tree no_tools logic_known_tb.sv] [file join $lb::tmp empty]]
    list [dict get $result code] [dict get $result out] [dict get $result err]
} -result {1 {} {logic: iverilog is not on PATH}}

test logic-bench-compile-error {a testbench that does not compile fails} -body {
    set result [lb::run [lb::tree syntax logic_syntax_error_tb.sv]]
    list [dict get $result code] [dict get $result out] \
        [regexp {^logic: iverilog failed: .*syntax error} [dict get $result err]]
} -result {1 {} 1}

test logic-bench-time-out {a testbench that runs out of time fails} -body {
    set result [lb::run [lb::tree time_out logic_timeout_tb.sv]]
    list [dict get $result code] [dict get $result out] \
        [regexp {^logic: the testbench ended early with status 1 \(.*time-out at 1000000} [dict get $result err]]
} -result {1 {} 1}

# -----------------------------------------------------------------------------

file delete -force $lb::tmp
cleanupTests
