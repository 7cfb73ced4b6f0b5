# =============================================================================
# flow.test   Tests of the flow script's report readers
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::flow_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        ka_flow_test.[pid]]
    file delete -force $tmp
    file mkdir $tmp
}
source [file join $flow_test::root flow flow.tcl]

# -----------------------------------------------------------------------------
# Report folders
# -----------------------------------------------------------------------------
# Copies the named cases into a fresh folder under the flow's own report
# names, leaving out any given as {}, and returns the folder.

proc flow_test::folder {route report finish} {
    variable cases
    variable tmp
    variable count
    set dir [file join $tmp [incr count]]
    file mkdir $dir
    foreach source [list $route $report $finish] target {5_2_route.json 6_report.json 6_finish.rpt} {
        if {$source ne ""} {
            file copy [file join $cases $source] [file join $dir $target]
        }
    }
    return $dir
}

proc flow_test::figures {route report finish} {
    set dir [folder $route $report $finish]
    flow::figures $dir $dir
}

# status and message of a call, the message cut to what follows the path
proc flow_test::error_of {script} {
    set status [catch {uplevel 1 $script} message]
    list $status [regsub {/\S+/} $message {}]
}

# -----------------------------------------------------------------------------
# Known values
# -----------------------------------------------------------------------------

test flow-figures {each figure of a hand-written report set, in the printed order} -body {
    flow_test::figures flow_route.json flow_report.json flow_finish.rpt
} -result {route_violations 6 setup_slack_slow_ns 0.0698601 hold_slack_slow_ns 0.276238 setup_slack_fast_ns 1.05464 hold_slack_fast_ns 0.1166 logic_cells 182 logic_area_um2 2817.76 logic_power_slow_mw 0.969 logic_power_fast_mw 1.48}

test flow-corners-swapped {with the worse corner swapped, each slack still follows its own corner} -body {
    set figures [flow_test::figures flow_route.json flow_report_swapped.json flow_finish.rpt]
    lmap name {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns route_violations} {
        dict get $figures $name
    }
} -result {0.9 0.25 -0.04 0.3 5}

test flow-antenna-last {a key written twice counts at its last entry} -body {
    flow::metric [file join $flow_test::cases flow_route.json] detailedroute__antenna__violating__nets
} -result 2

test flow-power-corner {each corner's power comes from its own table, not from a path report} -body {
    set path [file join $flow_test::cases flow_finish.rpt]
    list [flow::power_mw $path fast] [flow::power_mw $path slow]
} -result {1.48 0.969}

# -----------------------------------------------------------------------------
# Missing and garbled reports
# -----------------------------------------------------------------------------

test flow-missing-route {a missing route metrics file fails} -body {
    flow_test::error_of {flow_test::figures {} flow_report.json flow_finish.rpt}
} -result {1 {5_2_route.json: no such file}}

test flow-missing-final {a missing final report fails} -body {
    flow_test::error_of {flow_test::figures flow_route.json flow_report.json {}}
} -result {1 {6_finish.rpt: no such file}}

test flow-no-corner-key {a corner's slack missing from the metrics fails} -body {
    flow_test::error_of {flow_test::figures flow_route.json flow_report_no_corner.json flow_finish.rpt}
} -result {1 {no finish__timing__setup__ws__corner:fast in 6_report.json}}

test flow-no-unrouted-key {the unrouted-net count missing from the metrics fails} -body {
    flow_test::error_of {flow_test::figures flow_route.json flow_report_no_unrouted.json flow_finish.rpt}
} -result {1 {no finish__route__net__unrouted in 6_report.json}}

test flow-garbled-slack {a slack that is not a number fails} -body {
    flow_test::error_of {flow_test::figures flow_route.json flow_report_garbled.json flow_finish.rpt}
} -result {1 {finish__timing__hold__ws__corner:slow in 6_report.json is not a number (0.27.6238)}}

test flow-untimed {a corner with no timed path fails} -body {
    flow_test::error_of {flow_test::figures flow_route.json flow_report_untimed.json flow_finish.rpt}
} -result {1 {hold slack at corner fast is 1e+30 ns, so no path was timed}}

test flow-mixed-worst {corner slacks that do not give the flow's own worst slack fail} -body {
    flow_test::error_of {flow_test::figures flow_route.json flow_report_mixed.json flow_finish.rpt}
} -result {1 {worst setup slack 0.0123 ns in 6_report.json is not the worse corner's 0.0698601 ns}}

test flow-garbled-power {a power total printed as nan fails} -body {
    flow_test::error_of {flow::power_mw [file join $flow_test::cases flow_finish_garbled.rpt] fast}
} -result {1 {power total of corner fast in flow_finish_garbled.rpt is not a number (-nan)}}

test flow-no-power {a final report without its power section fails} -body {
    flow_test::error_of {flow::power_mw [file join $flow_test::cases flow_finish_no_power.rpt] slow}
} -result {1 {no report_power section in flow_finish_no_power.rpt}}

test flow-no-corner-power {a corner that the power section does not hold fails} -body {
    flow_test::error_of {flow::power_mw [file join $flow_test::cases flow_finish.rpt] typ}
} -result {1 {no power total for corner typ in flow_finish.rpt}}

# -----------------------------------------------------------------------------
# Failed flow
# -----------------------------------------------------------------------------

test flow-make-fails {a flow that cannot run exits non-zero and prints no figure} -body {
    set work [file join $flow_test::tmp run]
    set saved {}
    foreach name {SIGNOFF_DIR FLOW_HOME} {
        if {[info exists ::env($name)]} { lappend saved $name $::env($name) }
    }
    set ::env(SIGNOFF_DIR) $work
    set ::env(FLOW_HOME)   [file join $flow_test::tmp nokit]
    set status [catch {exec [info nameofexecutable] [file join $flow_test::root flow flow.tcl] \
                           2> [file join $flow_test::tmp run.err]} output]
    unset ::env(SIGNOFF_DIR) ::env(FLOW_HOME)
    array set ::env $saved
    set channel [open [file join $flow_test::tmp run.err]]
    set message [read $channel]
    close $channel
    list $status $output [file isfile [file join $work flow.log]] [string match "flow: the flow failed*" $message]
} -result {1 {child process exited abnormally} 1 1}

file delete -force $flow_test::tmp
cleanupTests
