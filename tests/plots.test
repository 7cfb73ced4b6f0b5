# =============================================================================
# plots.test   Tests of the datasheet tool's tables and loop plot
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::pt {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        ka_plots_test.[pid]]
    variable count 0
    file delete -force $tmp
    file mkdir $tmp
}

# doc/plots.tcl keeps its settings and procs in the global namespace, under
# names such as figure and wrap, so it is loaded into an interpreter of its
# own, apart from the other test files that all.tcl sources.
set pt::tool [interp create]
$pt::tool eval [list source [file join $pt::root doc plots.tcl]]

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------
# A fresh copy of the run folder plots_run, with each named file replaced by
# a case, or deleted where the case is {}. The figure cache is per folder,
# so every call gets a folder of its own.

proc pt::run {args} {
    variable cases
    variable tmp
    variable count
    set dir [file join $tmp [incr count]]
    file copy [file join $cases plots_run] $dir
    foreach {path case} $args {
        set target [file join $dir spec $path]
        if {$case eq ""} {
            file delete $target
        } else {
            file copy -force [file join $cases $case] $target
        }
    }
    return $dir
}

# Runs script in the tool with run as the sign-off run folder.
proc pt::call {run script {corners {tt slow_hot fast_cold}}} {
    variable tool
    $tool eval [list set build_run $run]
    $tool eval [list set loop_corners $corners]
    $tool eval {set bench_runs {}; set label ""}
    $tool eval $script
}

# "RF MEAS: message" for the tool's own failure, so that a Tcl error or a
# result reads differently
proc pt::error_of {run script {corners {tt slow_hot fast_cold}}} {
    if {![catch {call $run $script $corners} message options]} {
        return "no failure: $message"
    }
    return "[dict get $options -errorcode]: $message"
}

# -----------------------------------------------------------------------------
# Reading the output
# -----------------------------------------------------------------------------

# rows of every list-table in text, each a list of cells
proc pt::tables {text} {
    set tables {}
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {$line eq ".. list-table::"} {
            if {$inside} { lappend tables $rows }
            set rows {}
            set inside 1
        } elseif {!$inside || $line eq "" || [string match "   :*" $line]} {
            continue
        } elseif {[regexp {^   \* -(?: (.*))?$} $line -> cell]} {
            lappend rows [list $cell]
        } elseif {[regexp {^     -(?: (.*))?$} $line -> cell]} {
            lset rows end [linsert [lindex $rows end] end $cell]
        } elseif {[regexp {^       (.*)$} $line -> more]} {
            lset rows end end "[lindex $rows end end] $more"
        } else {
            lappend tables $rows
            set inside 0
        }
    }
    if {$inside} { lappend tables $rows }
    return $tables
}

# The table's rows below its header.
proc pt::body {text {which 0}} {
    lrange [lindex [tables $text] $which] 1 end
}

# the data blocks of a gnuplot script, each as {xs ys}
proc pt::blocks {script} {
    set blocks {}
    set inside 0
    foreach line [split $script \n] {
        if {[regexp {^\$data[0-9]+ << EOD$} $line]} {
            set xs {}
            set ys {}
            set inside 1
        } elseif {$line eq "EOD"} {
            lappend blocks [list $xs $ys]
            set inside 0
        } elseif {$inside} {
            lassign $line x y
            lappend xs $x
            lappend ys $y
        }
    }
    return $blocks
}

# Runs of equal values as {level count ...}, each value replaced by the
# level within tolerance of it, or left as it is.
proc pt::runs {values levels tolerance} {
    set result {}
    foreach value $values {
        set name $value
        foreach level $levels {
            if {abs($value - $level) <= $tolerance} { set name $level }
        }
        if {[llength $result] && [lindex $result end-1] eq $name} {
            lset result end [expr {[lindex $result end] + 1}]
        } else {
            lappend result $name 1
        }
    }
    return $result
}

# =============================================================================
# Figures from the logs
# =============================================================================

test plots-figure-post-first {post.log comes ahead of run.log, and a figure only in run.log is found} -body {
    set run [pt::run]
    list [pt::call $run {figure $build_run transient tt decision_1_ns}] \
         [pt::call $run {figure $build_run power tt pdc_mw}] \
         [pt::call $run {has_figure $build_run power tt ic1_high_ma}]
} -result {1.25 42.5 0}

test plots-figure-repeated {a figure printed twice with one value is read} -body {
    set run [pt::run compression/tt/post.log plots_compression_twice.log]
    pt::call $run {figure $build_run compression tt pin_up_dbm}
} -result -12.4

test plots-figure-two-values {a figure printed with two values fails} -body {
    set run [pt::run compression/tt/post.log plots_compression_twice.log]
    pt::error_of $run {figure $build_run compression tt pin_down_dbm}
} -match glob -result {RF MEAS: */compression/tt/post.log: pin_down_dbm printed with 2 values (-18.4, -18.5)}

test plots-figure-no-logs {a corner folder without logs fails} -body {
    set run [pt::run transient/tt/post.log {} transient/tt/run.log {}]
    pt::error_of $run {figure $build_run transient tt loop_errors}
} -match glob -result {RF MEAS: */spec/transient/tt: no post.log, command.log or run.log}

test plots-figure-no-folder {a corner that the run does not hold fails} -body {
    pt::error_of [pt::run] {figure $build_run transient slow_cold loop_errors}
} -match glob -result {RF MEAS: */spec/transient/slow_cold: no such folder}

test plots-bound-flag {each flag value is read with its sign, one corner each} -body {
    pt::call [pt::run] {
        lmap corner {tt slow_hot fast_cold} {
            bound_flag $build_run compression $corner pin_vce_max_high_bound
        }
    }
} -result {0 1 -1}

test plots-count {a count is read as an integer} -body {
    pt::call [pt::run] {count_figure $build_run transient slow_hot loop_errors}
} -result 1

test plots-bound-text {a lower bound reads >, an upper bound <, a value bare} -body {
    pt::call [pt::run] {lmap flag {0 1 -1} { bound_text -3.456 $flag }}
} -result {-3.46 {> -3.46} {< -3.46}}

# =============================================================================
# Closed-loop table
# =============================================================================
# The back-off and hysteresis are the compression bench's own figures, which
# the table carries with their signs. The logs hold them as the bench forms
# them: back-off = ip1db_high_dbm - pin_up_dbm (3.50 dB at tt and -0.75 dB at
# fast_cold) and hysteresis = pin_up_dbm - pin_down_dbm.

test plots-loop-values {each corner's row with every figure a value, the corners and columns in place} -body {
    set text [pt::call [pt::run] loop_block {tt fast_cold}]
    pt::body $text
} -result {{tt 0 1.25 2.50 0.75 -12.40 -18.40 3.50 6.00} {fast_cold 0 0.50 0.60 0.90 -13.25 -16.50 -0.75 3.25}}

test plots-loop-header {the columns in the order the rows fill them} -body {
    lindex [pt::tables [pt::call [pt::run] loop_block {tt}]] 0 0
} -result {Corner {Loop errors} {Decision 1 (ns)} {Decision 2 (ns)} {Decision 3 (ns)} {Pin_up (dBm)} {Pin_down (dBm)} {Back-off (dB)} {Hysteresis (dB)}}

test plots-loop-bounds {a missed decision and bounded thresholds, each with its note} -body {
    set text [pt::call [pt::run] loop_block]
    list [lindex [pt::body $text] 1] \
         [string match "*decision marked none did not happen*" $text] \
         [string match "*threshold marked > lies above*one marked < lies below*" $text] \
         [string match "*back-off or hysteresis marked none*" $text]
} -result {{slow_hot 1 3.10 none 4.50 {> -9.00} {< -30.00} none none} 1 1 1}

test plots-loop-p1db-bound {a compression point that is a bound leaves out the back-off only} -body {
    set run [pt::run compression/tt/post.log plots_compression_p1db_bound.log]
    set text [pt::call $run loop_block {tt}]
    list [pt::body $text] [string match "*back-off or hysteresis marked none*" $text] \
         [string match "*threshold marked >*" $text]
} -result {{{tt 0 1.25 2.50 0.75 -12.40 -18.40 none 6.00}} 1 0}

test plots-loop-no-notes {a table without bounds or missed decisions has no note} -body {
    set text [pt::call [pt::run] loop_block {tt fast_cold}]
    list [string match "*marked none*" $text] [string match "*marked >*" $text]
} -result {0 0}

test plots-loop-sources {each bench's cells are named in the text} -body {
    set text [pt::call [pt::run] loop_block {tt}]
    regsub -all {\s+} $text " " text
    list [string match "*transient bench in * simulated on the core and detector schematics. The thresholds*" $text] \
         [string match "*compression bench in * simulated on the extracted core and detector schematic. *" $text]
} -result {1 1}

test plots-loop-no-corner {a corner without a transient folder fails} -body {
    pt::error_of [pt::run] loop_block {tt slow_cold}
} -match glob -result {RF MEAS: */spec/transient/slow_cold: no such folder, so * holds no transient run at slow_cold}

test plots-loop-no-compression-corner {a corner without a compression folder fails} -body {
    set run [pt::run]
    file delete -force [file join $run spec compression slow_hot]
    pt::error_of $run loop_block
} -match glob -result {RF MEAS: */spec/compression/slow_hot: no such folder, so * holds no compression run at slow_hot}

test plots-loop-flag-2 {a threshold flag of 2 fails} -body {
    set run [pt::run compression/tt/post.log plots_compression_flag_2.log]
    pt::error_of $run loop_block
} -match glob -result {RF MEAS: */spec/compression/tt: pin_up_bound = 2, not 0, 1 or -1}

test plots-loop-no-backoff {a back-off missing while no figure is a bound fails} -body {
    set run [pt::run compression/tt/post.log plots_compression_no_backoff.log]
    pt::error_of $run loop_block
} -match glob -result {RF MEAS: */spec/compression/tt: no backoff_db, though neither of its figures is a bound}

test plots-loop-no-decision {a decision missing without a loop error fails} -body {
    set run [pt::run transient/tt/post.log plots_transient_no_decision.log]
    pt::error_of $run loop_block
} -match glob -result {RF MEAS: */spec/transient/tt: no decision_2_ns, and no loop error}

test plots-loop-intervals {an interval count other than the table's decisions fails} -body {
    set run [pt::run transient/tt/post.log plots_transient_intervals.log]
    pt::error_of $run loop_block
} -match glob -result {RF MEAS: */spec/transient/tt: 4 intervals, the table has 3 decisions}

test plots-loop-errors-fraction {a loop error count of 0.5 fails} -body {
    set run [pt::run transient/tt/post.log plots_transient_errors_half.log]
    pt::error_of $run loop_block
} -match glob -result {RF MEAS: */spec/transient/tt: loop_errors = 0.5 is not a count}

# =============================================================================
# Rated-input table
# =============================================================================

test plots-rated-values {values and both bound flags in each range, ranges and corners in place} -body {
    set text [pt::call [pt::run] rated_block]
    list [lindex [pt::tables $text] 0 0] [pt::body $text] \
         [string match "*marked > is the last level*one marked < is the first level*" $text]
} -result {{Corner {High range (dBm)} {Low range (dBm)}} {{tt -6.25 -1.75} {slow_hot {> -4.00} {< -20.00}} {fast_cold {< -7.50} {> 0.50}}} 1}

test plots-rated-no-note {a table of values only has no note} -body {
    string match "*marked >*" [pt::call [pt::run] rated_block {tt}]
} -result 0

test plots-rated-flag-fraction {a flag of 0.5 fails} -body {
    set run [pt::run compression/tt/post.log plots_compression_vce_half.log]
    pt::error_of $run rated_block
} -match glob -result {RF MEAS: */spec/compression/tt: pin_vce_max_low_bound = 0.5, not 0, 1 or -1}

test plots-rated-nonnumeric {a figure that is not a number fails} -body {
    set run [pt::run compression/tt/post.log plots_compression_vce_text.log]
    pt::error_of $run rated_block
} -match glob -result {RF MEAS: */spec/compression/tt/post.log: pin_vce_max_high_dbm = -6.2.5 is not a finite number}

test plots-rated-missing {a missing figure fails} -body {
    set run [pt::run compression/tt/post.log plots_compression_no_vce_low.log]
    pt::error_of $run rated_block
} -match glob -result {RF MEAS: */spec/compression/tt: the compression bench printed no pin_vce_max_low_dbm}

# =============================================================================
# Range logic table
# =============================================================================
# The amplifier takes 42.5 mW, and the logic 0.969 mW at the slow corner and
# 1.48 mW at the fast one, or the reverse in plots_flow_swapped.log. The sum
# takes the greater, 1.48 mW, in both orders.

test plots-logic-values {the flow figures, the fast corner greater} -body {
    set text [pt::call [pt::run] logic_block]
    concat [pt::body $text 0] [pt::body $text 1]
} -result {{{Standard cells, fill left out} 182 {}} {{Standard-cell area} 2817.8 um2} {{Power at 500 MHz, slow Liberty corner} 0.969 mW} {{Power at 500 MHz, fast Liberty corner} 1.48 mW} {{Amplifier, detector and boundary cells at tt, greater range (power.pdc_mw)} 42.50} {{Range logic, fast Liberty corner (flow.logic_power_fast_mw)} 1.48} {Sum 43.98}}

test plots-logic-slow-greater {the slow corner greater, each power in its own row} -body {
    set text [pt::call [pt::run flow/tt/command.log plots_flow_swapped.log] logic_block]
    concat [lrange [pt::body $text 0] 2 3] [lrange [pt::body $text 1] 1 2]
} -result {{{Power at 500 MHz, slow Liberty corner} 1.48 mW} {{Power at 500 MHz, fast Liberty corner} 0.969 mW} {{Range logic, slow Liberty corner (flow.logic_power_slow_mw)} 1.48} {Sum 43.98}}

test plots-logic-nan {a power printed as nan fails} -body {
    pt::error_of [pt::run flow/tt/command.log plots_flow_nan.log] logic_block
} -match glob -result {RF MEAS: */spec/flow/tt/command.log: logic_power_fast_mw = nan is not a finite number}

test plots-logic-no-amplifier {a power bench without pdc_mw fails} -body {
    pt::error_of [pt::run power/tt/run.log plots_power_no_pdc.log] logic_block
} -match glob -result {RF MEAS: */spec/power/tt: the power bench printed no pdc_mw}

test plots-logic-no-flow {a run without the flow bench fails} -body {
    set run [pt::run]
    file delete -force [file join $run spec flow]
    pt::error_of $run logic_block
} -match glob -result {RF MEAS: */spec/flow/tt: no such folder}

# =============================================================================
# Closed-loop plot
# =============================================================================
# transient.dat holds 30 cycles at 28 GHz, four samples a cycle at the zeros
# and peaks of a sine, so that linear interpolation turns each cycle into a
# triangle. A triangle of peak pi^2/8 V has a 1 V fundamental, and the fit of
# 64 points a cycle gives it to within 0.005 dB. The fundamentals are:
#
#   v(src)  0.1 V EMF in cycles 0 to 9 (-16.02 dBm available), 0.4 V after (-3.98 dBm)
#   v(out)  1 V in cycles 0 to 13 (10.00 dBm into 50 ohm), 0.5 V after (3.98 dBm)
#   range   1 up to 0.5 ns (cycle 14), 0 after
#   expect  1 up to 0.43 ns (cycle 12), 0 after
#
# The last cycle ends the record and is not fitted, which leaves 29.

test plots-loop-plot-levels {input and output levels of each cycle} -body {
    lassign [pt::blocks [lindex [pt::call [pt::run] closed_loop_figure] 2]] pins pouts
    list [pt::runs [lindex $pins 1] {-16.02 -3.98} 0.01] [pt::runs [lindex $pouts 1] {10.00 3.98} 0.01]
} -result {{-16.02 10 -3.98 19} {10.00 14 3.98 15}}

test plots-loop-plot-range {the range at the core and the wanted range, not swapped} -body {
    lassign [pt::blocks [lindex [pt::call [pt::run] closed_loop_figure] 2]] pins pouts ranges expects
    list [pt::runs [lindex $ranges 1] {1 0} 1e-9] [pt::runs [lindex $expects 1] {1 0} 1e-9]
} -result {{1 14 0 15} {1 12 0 17}}

test plots-loop-plot-times {one point at the middle of each cycle, in ns} -body {
    set xs [lindex [pt::blocks [lindex [pt::call [pt::run] closed_loop_figure] 2]] 0 0]
    list [llength $xs] [expr {abs([lindex $xs 0] - 0.5/28) < 1e-5}] \
         [expr {abs([lindex $xs end] - 28.5/28) < 1e-5}]
} -result {29 1 1}

# Only the last cycle lies past 1 ns, so the output scale is set by its 3.98
# dBm. One that took in the 10 dBm of the first cycles would reach 15 dBm.
test plots-loop-plot-scales {the output scale leaves out the first nanosecond} -body {
    set script [lindex [pt::call [pt::run] closed_loop_figure] 2]
    lsearch -all -inline -glob [split $script \n] "set yrange*"
} -result {{set yrange [-25.0:5.0]} {set yrange [-5.0:10.0]} {set yrange [-0.25:1.25]}}

test plots-loop-plot-caption {the caption's decisions and loop errors come from post.log} -body {
    set caption [lindex [pt::call [pt::run] closed_loop_figure] 1]
    string match "*decisions took 1.25, 2.50 and 0.75 ns from the starts of their intervals, and the bench counted 0 loop errors." $caption
} -result 1

test plots-loop-plot-no-expect {a record without the expect column fails} -body {
    set run [pt::run transient/tt/transient.dat plots_transient_no_expect.dat]
    pt::error_of $run closed_loop_figure
} -match glob -result {RF MEAS: */spec/transient/tt/transient.dat: no column expect}

test plots-loop-plot-short {a record shorter than two cycles fails} -body {
    set run [pt::run transient/tt/transient.dat plots_transient_short.dat]
    pt::error_of $run closed_loop_figure
} -match glob -result {RF MEAS: */spec/transient/tt/transient.dat: 5.36e-11 s holds no two cycles of 2.8e+10 Hz}

test plots-loop-plot-missing {a run without transient.dat fails} -body {
    pt::error_of [pt::run transient/tt/transient.dat {}] closed_loop_figure
} -match glob -result {RF MEAS: */spec/transient/tt/transient.dat: no such file}

# -----------------------------------------------------------------------------
# Spread of a sign-off row
# -----------------------------------------------------------------------------
# Each value is {where value netlist unit}, as read from values.csv.

test plots-spread-corners {least, typical and greatest over corners, in either order} -body {
    $pt::tool eval {
        list [spread gain {{slow_hot 14.7 layout dB} {tt 17.7 layout dB} {fast_cold 20.1 layout dB}}] \
             [spread gain {{fast_cold 20.1 layout dB} {tt 17.7 layout dB} {slow_hot 14.7 layout dB}}]
    }
} -result {{{slow_hot 14.7} {tt 17.7} {fast_cold 20.1} {3 corners} 0} {{slow_hot 14.7} {tt 17.7} {fast_cold 20.1} {3 corners} 0}}

test plots-spread-statistic {a row with a statistic gives its one figure over its samples at tt} -body {
    $pt::tool eval {
        spread offset {{{tt, sigma of 30 samples} 3.16 schematic mV}}
    }
} -result {{{tt, sigma of 30 samples} 3.16} {{tt, sigma of 30 samples} 3.16} {{tt, sigma of 30 samples} 3.16} {sigma of 30 samples at tt} 0}

test plots-spread-settings {a row at settings of its own gives the least at tt as typical} -body {
    $pt::tool eval {
        spread gain {{{tt lwire=0 rwire=0} 17.1 layout dB} {{tt lwire=5p rwire=0} 16.6 layout dB}
                     {{slow_hot lwire=0 rwire=0} 14.5 layout dB} {{slow_hot lwire=5p rwire=0} 14.3 layout dB}}
    }
} -result {{{slow_hot lwire=5p rwire=0} 14.3} {{tt lwire=5p rwire=0} 16.6} {{tt lwire=0 rwire=0} 17.1} {2 corners at 2 settings} 2}

test plots-bench-folder-settings {a run at settings of its own has its folder with underscores} -body {
    $pt::tool eval { bench_folder run sparam {slow_hot lwire=5p rwire=0.2} }
} -result {run/spec/sparam/slow_hot_lwire_5p_rwire_0.2}

test plots-spread-no-typical {a row of corners without tt fails} -body {
    pt::error_of {} {spread gain {{slow_hot 14.7 layout dB} {fast_cold 20.1 layout dB}}}
} -result {RF MEAS: row gain has no figure at tt (corners: slow_hot, fast_cold)}

test plots-source-statistic {a row with a statistic names the cells of its first sample's folder} -body {
    set run [file join $pt::tmp statistic]
    file mkdir [file join $run spec detector tt_sample_1]
    set chan [open [file join $run spec detector tt_sample_1 cells.spice] w]
    puts $chan "* ka_driver_detector"
    close $chan
    $pt::tool eval [list row_source [dict create run $run] [dict create bench detector] \
                        {{{tt, sigma of 30 samples} 3.16 schematic mV}}]
} -result {detector schematic}

interp delete $pt::tool
file delete -force $pt::tmp
cleanupTests
