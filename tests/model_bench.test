# =============================================================================
# model_bench.test   Tests of the model bench's sweep reading and search
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::mb {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tmp  [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                       ka_model_bench_test.[pid]]
    file delete -force $tmp
    file mkdir $tmp
}
source [file join $mb::root benches model.tcl]

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

# sweep lines of both ranges: pin from first in steps of step, pout from a
# command prefix called with pin
proc mb::sweep_text {count first step gain_of} {
    set lines {}
    foreach range {high low} {
        for {set i 0} {$i < $count} {incr i} {
            set pin [expr {$first + $i*$step}]
            set pout [expr {$pin + [{*}$gain_of $pin]}]
            lappend lines [format "sweep %s %.6f %.6f %.6f" $range $pin $pout 0.0]
        }
    }
    join $lines \n
}

# 20 dB of gain, falling 1 dB for every dB of input above -12 dBm, so the
# 1 dB point is at -11 dBm
proc mb::bent {pin} {
    expr {$pin <= -12.0 ? 20.0 : 20.0 - ($pin + 12.0)}
}

# a linear stage table of count levels from input first, in 2 dB steps
proc mb::table {name gain first count} {
    variable tmp
    set path [file join $tmp $name.tbl]
    set chan [open $path w]
    puts $chan "# linear stage written by tests/model_bench.test"
    puts $chan "level input output phase_deg vce_peak_v"
    for {set level 1} {$level <= $count} {incr level} {
        set x [expr {$first*pow(10, 0.1*($level - 1))}]
        puts $chan [format "%d %.6e %.6e 0.0 1.2" $level $x [expr {$x*$gain}]]
    }
    close $chan
    dict create table $path levels $count
}

# Stage 1 takes a to i1 at 0.01 S up to a = 0.251 V (-2.0 dBm), stage 2
# gains 3 up to 2.51 mA, and stage 3 gives 20 ohm over count3 levels from
# 0.3 mA (16 reach 9.49 mA, 6 reach 0.949 mA).
proc mb::fits {count3} {
    dict create 1 [table stage1 0.01 0.01 15] \
        2_high [table stage2 3.0 1e-4 15] 2_low [table stage2 3.0 1e-4 15] \
        3_high [table stage3 20.0 3e-4 $count3] 3_low [table stage3 20.0 3e-4 $count3]
}

proc mb::fails {script pattern} {
    if {![catch {uplevel 1 $script} msg]} { return "no failure" }
    if {![regexp -- $pattern $msg]} { return "wrong message: $msg" }
    return ""
}

# -----------------------------------------------------------------------------
# Sweep lines
# -----------------------------------------------------------------------------

test model-bench-parse {both ranges are read in order} -body {
    set curves [parse_sweep [mb::sweep_text 200 -50 0.05 mb::bent]]
    lassign [dict get $curves low] pins pouts
    list [llength $pins] [lindex $pins 0] [format %.2f [expr {[lindex $pouts 0] - [lindex $pins 0]}]]
} -result {200 -50.000000 20.00}

test model-bench-parse-stray {a line of another form fails} -body {
    set text "[mb::sweep_text 200 -50 0.05 mb::bent]\nwarning: something else"
    mb::fails [list parse_sweep $text] {unexpected line "warning: something else"}
} -result {}

test model-bench-parse-short {a range of fewer than 100 points fails} -body {
    mb::fails [list parse_sweep [mb::sweep_text 50 -50 0.05 mb::bent]] {50 points in the high range}
} -result {}

test model-bench-parse-falling {an input that falls fails} -body {
    mb::fails [list parse_sweep [mb::sweep_text 200 10 -0.05 mb::bent]] {does not rise}
} -result {}

test model-bench-parse-empty {no output fails} -body {
    mb::fails {parse_sweep ""} {0 points in the high range}
} -result {}

# -----------------------------------------------------------------------------
# 1 dB point within the fitted drive
# -----------------------------------------------------------------------------

test model-bench-point {the 1 dB point is found where the tables cover it} -body {
    lassign [dict get [parse_sweep [mb::sweep_text 1201 -50 0.05 mb::bent]] high] pins pouts
    lassign [model_compression [mb::fits 16] high $pins $pouts] ip1db bound gain0 limit
    list [format %.3f $ip1db] $bound [format %.2f $gain0] [expr {abs($limit - (-2.0)) <= 0.05}]
} -result {-11.000 0 20.00 1}

test model-bench-bound {a curve beyond stage 3's table gives the last covered input as a bound} -body {
    lassign [dict get [parse_sweep [mb::sweep_text 1201 -50 0.05 mb::bent]] high] pins pouts
    lassign [model_compression [mb::fits 6] high $pins $pouts] ip1db bound
    # stage 3 sees 0.03 a, so its last level of 0.949 mA is reached at
    # a = 31.6 mV, -20.0 dBm available
    list [expr {abs($ip1db - (-20.0)) <= 0.05}] $bound
} -result {1 1}

test model-bench-uncovered {a sweep whose first points lie outside the tables fails} -body {
    lassign [dict get [parse_sweep [mb::sweep_text 200 20 0.05 mb::bent]] high] pins pouts
    mb::fails [list model_compression [mb::fits 16] high $pins $pouts] {do not cover its first points}
} -result {}

file delete -force $mb::tmp
cleanupTests
