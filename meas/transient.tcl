# meas/transient.tcl -- time-domain gain of ka_driver over a range round trip
#
# Post step of the transient bench.  Reads $SIGNOFF_DIR/transient.dat (ngspice
# wrdata: time, v(src) the EMF of the 50 ohm source, v(out) the voltage on
# the 50 ohm load, v(range) the range pin going high, low, high).
#
# The range edges are where v(range) crosses half its span: exactly two, the
# first falling, the second rising.  Intervals: first high [start, edge1],
# low [edge1, edge2], final high [edge2, end].  In the last -window of each
# interval, over a whole number of cycles, both signals are resampled onto a
# uniform grid and fitted with A cos(w t) + B sin(w t) + C at f0 (least
# squares); the amplitude is |A, B|.  Prints
#
#   gain_high_db, gain_first_high_db, gain_low_db
#                     20 log10(2 |out| / |src|), transducer gain into 50 ohm
#   step_db           gain_high_db - gain_low_db
#   settle_ns         time after edge2 until the cycle-by-cycle amplitude of
#                     v(out) stays within +-tol dB of the final-window amplitude
#   settle_low_ns     the same after edge1, against the low-window amplitude
#   residual_low_dbc, residual_high_dbc
#                     20 log10( rms(out - fitted tone - DC) / rms(fitted tone) )
#
# Options: -f0 HZ (28e9), -window S (2e-9), -tol DB (0.2).
#
# Settling: each successive whole cycle after the edge is fitted on its own;
# its amplitude stands at the cycle's middle.  The excess e = |20 log10(a /
# a_ref)| - tol is positive outside the tolerance.  After the last cycle
# outside, the settling instant is where e, linear between that cycle's middle
# and the next one's, comes to 0 (0 when no cycle is outside).  When the last
# cycle of the interval is still outside, v(out) has not settled: an error.

source [file join [file dirname [file normalize [info script]]] rf.tcl]

set ppc 64          ;# resampling points a cycle (at least 32)

# Fit of signal ys in the last whole cycles of a window ending at tend
proc window_fit {ts ys f0 tend ncycles} {
    global ppc
    rf::tone_fit $ts $ys $f0 [expr {$tend - $ncycles/$f0}] $ncycles $ppc
}

# Settling time (s) after tedge of the amplitude of ys, cycle by cycle up to
# tend, against a_ref within +-tol dB.
proc settle_time {ts ys f0 tedge tend a_ref tol what} {
    global ppc
    set T [expr {1.0/$f0}]
    set ncyc [expr {int(floor(($tend - $tedge)*$f0 + 1e-9))}]
    set excess {}
    for {set j 0} {$j < $ncyc} {incr j} {
        set fit [rf::tone_fit $ts $ys $f0 [expr {$tedge + $j*$T}] 1 $ppc]
        lappend excess [expr {abs([rf::db20 [expr {[dict get $fit amp]/$a_ref}]]) - $tol}]
    }
    # last cycle outside the tolerance
    set last -1
    for {set j 0} {$j < $ncyc} {incr j} {
        if {[lindex $excess $j] > 0} { set last $j }
    }
    if {$last < 0} { return 0.0 }
    if {$last == $ncyc - 1} {
        rf::fail "$what: v(out) is still outside +-$tol dB of the window amplitude in the last cycle"
    }
    set e0 [lindex $excess $last]
    set e1 [lindex $excess $last+1]
    set mid0 [expr {($last + 0.5)*$T}]
    expr {$mid0 + $T*$e0/($e0 - $e1)}
}

rf::run transient {
    set opts [rf::options $argv {-f0 28e9 -window 2e-9 -tol 0.2}]
    set f0     [dict get $opts -f0]
    set window [dict get $opts -window]
    set tol    [dict get $opts -tol]

    set path [rf::datafile transient.dat]
    set tbl  [rf::read_table $path]
    set t    [rf::column $tbl time]
    set src  [rf::column $tbl v(src)]
    set out  [rf::column $tbl v(out)]
    set rng  [rf::column $tbl v(range)]
    # a repeated time (ngspice steps finer than the printed digits) is dropped
    if {[catch {rf::drop_repeats $t $src $out $rng} cols]} {
        rf::fail "$path: time: $cols"
    }
    lassign $cols t src out rng
    rf::require_rows $t 3 $path

    # range edges at half the span of v(range)
    set lo [tcl::mathfunc::min {*}$rng]
    set hi [tcl::mathfunc::max {*}$rng]
    if {!($hi > $lo)} { rf::fail "$path: v(range) never moves" }
    set edges [rf::crossings $t $rng [expr {($lo + $hi)/2.0}]]
    set dirs {}
    foreach e $edges { lappend dirs [lindex $e 1] }
    if {$dirs ne {falling rising}} {
        rf::fail "$path: v(range) must fall once then rise once, found: [expr {[llength $dirs] ? [join $dirs {, }] : {no edge}}]"
    }
    set edge1 [lindex $edges 0 0]
    set edge2 [lindex $edges 1 0]
    set intervals [list first_high [lindex $t 0] $edge1 \
                        low $edge1 $edge2 \
                        high $edge2 [lindex $t end]]

    set ncyc [expr {int(floor($window*$f0 + 1e-9))}]
    if {$ncyc < 4} {
        rf::fail "window [format %g $window] s holds $ncyc cycle(s) of [format %g $f0] Hz, at least 4 needed"
    }
    foreach {name start end} $intervals {
        if {$end - $start < $window} {
            rf::fail "$path: the $name interval ([format %g [expr {$end - $start}]] s) is shorter than the window"
        }
        set fit_src [window_fit $t $src $f0 $end $ncyc]
        set fit_out [window_fit $t $out $f0 $end $ncyc]
        set a_src [dict get $fit_src amp]
        set a_out [dict get $fit_out amp]
        if {!($a_src > 0)} { rf::fail "$path: no $f0 Hz tone on v(src) in the $name window" }
        if {!($a_out > 0)} { rf::fail "$path: no $f0 Hz tone on v(out) in the $name window" }
        set amp($name)   $a_out
        set gain($name)  [rf::db20 [expr {2.0*$a_out/$a_src}]]
        # rms of the tone is amplitude / sqrt(2)
        set resid($name) [rf::db20 [expr {[dict get $fit_out resid_rms]/($a_out/sqrt(2.0))}]]
    }

    set settle_high [settle_time $t $out $f0 $edge2 [lindex $t end] $amp(high) $tol "$path: after the rising edge"]
    set settle_low  [settle_time $t $out $f0 $edge1 $edge2 $amp(low) $tol "$path: after the falling edge"]

    rf::figure gain_high_db       $gain(high)
    rf::figure gain_first_high_db $gain(first_high)
    rf::figure gain_low_db        $gain(low)
    rf::figure step_db            [expr {$gain(high) - $gain(low)}]
    rf::figure settle_ns          [expr {$settle_high*1e9}]
    rf::figure settle_low_ns      [expr {$settle_low*1e9}]
    rf::figure residual_low_dbc   $resid(low)
    rf::figure residual_high_dbc  $resid(high)
}
