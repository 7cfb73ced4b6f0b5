# =============================================================================
# transient.tcl   Time-domain gain over a range round trip
# =============================================================================

source [file join [file dirname [file normalize [info script]]] rf.tcl]

set ppc       64    ;# resampling points a cycle
set harmonics 4     ;# tones removed before the spur figure

# =============================================================================
# Fits
# =============================================================================

proc window_fit {ts ys f0 tend ncycles} {
    global ppc
    rf::tone_fit $ts $ys $f0 [expr {$tend - $ncycles/$f0}] $ncycles $ppc
}

# After the edge the amplitude is read every cycle from two one-cycle fits
# that start a quarter of a cycle apart, whose phasors are averaged and
# placed midway between the two windows' centres. A one-cycle fit of a tone whose
# amplitude slopes takes up to (da/dt) T/(4 pi) into its phasor, with a sign
# that follows the tone's phase at the window's centre, and the two windows
# lie half a cycle of 2 f0 apart, so those errors cancel. The settling
# instant lies where the excess over the tolerance, linear between the last
# cycle outside and the next, comes to zero. The tolerance is two-sided, so
# an overshoot that settles back counts as unsettled until it is inside.
proc settle_time {ts ys f0 tedge tend a_ref tol what} {
    global ppc
    set T [expr {1.0/$f0}]
    set ncyc [expr {int(floor(($tend - $tedge)*$f0 - 0.25 + 1e-9))}]
    set excess {}
    for {set j 0} {$j < $ncyc} {incr j} {
        set early [rf::tone_fit $ts $ys $f0 [expr {$tedge + $j*$T}] 1 $ppc]
        set late  [rf::tone_fit $ts $ys $f0 [expr {$tedge + ($j + 0.25)*$T}] 1 $ppc]
        set amp [expr {0.5*hypot([dict get $early A] + [dict get $late A], [dict get $early B] + [dict get $late B])}]
        lappend excess [expr {abs([rf::db20 [expr {$amp/$a_ref}]]) - $tol}]
    }

    # last cycle outside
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
    set mid0 [expr {($last + 0.625)*$T}]
    expr {$mid0 + $T*$e0/($e0 - $e1)}
}

# =============================================================================
# Measurement
# =============================================================================

rf::run transient {
    set opts [rf::options $argv {-f0 28e9 -window 2e-9 -tol 0.2}]
    set f0     [dict get $opts -f0]
    set window [dict get $opts -window]
    set tol    [dict get $opts -tol]

    # table
    set path [rf::datafile transient.dat]
    set tbl  [rf::read_table $path]
    set t    [rf::column $tbl time]
    set src  [rf::column $tbl v(src)]
    set out  [rf::column $tbl v(out)]
    set rng  [rf::column $tbl v(range)]
    if {[catch {rf::drop_repeats $t $src $out $rng} cols]} {
        rf::fail "$path: time: $cols"
    }
    lassign $cols t src out rng
    rf::require_rows $t 3 $path

    # range edges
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

    # window gains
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
        set resid($name) [rf::db20 [expr {[dict get $fit_out resid_rms]/($a_out/sqrt(2.0))}]]
    }

    # settling
    set settle_high [settle_time $t $out $f0 $edge2 [lindex $t end] $amp(high) $tol "$path: after the rising edge"]
    set settle_low  [settle_time $t $out $f0 $edge1 $edge2 $amp(low) $tol "$path: after the falling edge"]

    # harmonics and spur
    foreach {name start end} [lrange $intervals 3 end] {
        set fit [rf::harmonic_fit $t $out $f0 [expr {$end - $ncyc/$f0}] $ncyc $harmonics]
        lassign [dict get $fit amp] a1 a2 a3
        if {!($a1 > 0)} { rf::fail "$path: no $f0 Hz tone on v(out) in the $name window" }
        set hd2($name)  [rf::db20 [expr {$a2/$a1}]]
        set hd3($name)  [rf::db20 [expr {$a3/$a1}]]
        set spur($name) [rf::db20 [expr {[dict get $fit resid_rms]/($a1/sqrt(2.0))}]]
    }

    rf::figure gain_high_db       $gain(high)
    rf::figure gain_first_high_db $gain(first_high)
    rf::figure gain_low_db        $gain(low)
    rf::figure step_db            [expr {$gain(high) - $gain(low)}]
    rf::figure settle_ns          [expr {$settle_high*1e9}]
    rf::figure settle_low_ns      [expr {$settle_low*1e9}]
    rf::figure residual_low_dbc   $resid(low)
    rf::figure residual_high_dbc  $resid(high)
    rf::figure hd2_low_dbc        $hd2(low)
    rf::figure hd3_low_dbc        $hd3(low)
    rf::figure spur_low_dbc       $spur(low)
    rf::figure hd2_high_dbc       $hd2(high)
    rf::figure hd3_high_dbc       $hd3(high)
    rf::figure spur_high_dbc      $spur(high)
}
