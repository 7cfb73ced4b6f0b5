# =============================================================================
# transient.tcl   Closed-loop range selection on a stepped tone
# =============================================================================

source [file join [file dirname [file normalize [info script]]] rf.tcl]

set ppc        64     ;# resampling points a cycle
set harmonics  4      ;# tones removed before the spur figure
set level_low  0.3    ;# hysteresis of range and expect
set level_high 0.7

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
# Intervals and loop errors
# =============================================================================

# One interval for each level of expect, the first from the record's start
# and each later one from expect's change. Each is a dict of start, end and
# want (the range it must end in, 1 high).
proc intervals {t expect path} {
    global level_low level_high
    set found [rf::changes $t $expect $level_low $level_high "$path: expect"]
    set runts [dict get $found runts]
    if {[llength $runts]} {
        rf::fail [format "%s: expect has a runt at %.4f ns" $path [expr {[lindex $runts 0]*1e9}]]
    }
    set steps [dict get $found changes]
    if {[llength $steps] == 0} {
        rf::fail "$path: expect never changes, so the record holds no step of the input"
    }
    set want  [dict get $found start]
    set final [expr {[llength $steps] % 2 ? !$want : $want}]
    set last  [lindex $expect end]
    if {$final ? $last <= $level_high : $last > $level_low} {
        rf::fail "$path: expect ends at [format %g $last], between the levels $level_low and $level_high"
    }

    set start [lindex $t 0]
    set out {}
    foreach step $steps {
        set at [lindex $step 0]
        lappend out [dict create start $start end $at want $want]
        set start $at
        set want [expr {!$want}]
    }
    lappend out [dict create start $start end [lindex $t end] want $want]
}

# Each interval needs one change of range when the range at its start
# differs from expect, and none otherwise. loop_errors adds up, over the
# intervals:
#   - 1 for a needed change that is missing
#   - 1 for each excursion away from the wanted range and back beyond the
#     needed change, so a toggle back and forth is one error
#   - 1 for a change that leaves the interval in the wrong range
#   - 1 for an interval whose changes leave it in the right range but whose
#     range ends between the levels
# A change belongs to the interval that holds its midpoint crossing. A runt
# that passes only the near level is no change: it is counted in range_runts
# and never in loop_errors. The decision of an interval that needs a change
# is its first change. Where it is missing no decision figure is printed,
# and loop_errors carries it.
proc judge_loop {t rng intervals path} {
    global level_low level_high
    set found   [rf::changes $t $rng $level_low $level_high "$path: range"]
    set changes [dict get $found changes]
    set state   [dict get $found start]
    set errors  0
    set judged  {}
    set j 0
    set k 0
    foreach iv $intervals {
        incr k
        set last [expr {$k == [llength $intervals]}]
        set mine {}
        while {$j < [llength $changes]
                && ($last || [lindex $changes $j 0] < [dict get $iv end])} {
            lappend mine [lindex $changes $j]
            incr j
        }
        set first $state
        set count [llength $mine]
        set state [expr {$count % 2 ? !$first : $first}]
        set want  [dict get $iv want]
        set need  [expr {$first != $want}]

        if {$count < $need} {
            incr errors
        } elseif {$count > $need} {
            incr errors [expr {($count - $need + 1)/2}]
        }
        set v [rf::interp $t $rng [dict get $iv end] "$path: range"]
        set there [expr {$want ? $v > $level_high : $v <= $level_low}]
        if {$state == $want && !$there} { incr errors }

        dict set iv changes $mine
        dict set iv decision [expr {$need && $count ? [lindex $mine 0 0] : ""}]
        lappend judged $iv
    }
    list $errors [llength [dict get $found runts]] $judged
}

# =============================================================================
# Measurement
# =============================================================================

rf::run transient {
    set opts [rf::options $argv {-f0 28e9 -window 2e-9 -tol 0.2 -guard 50e-12}]
    set f0     [dict get $opts -f0]
    set window [dict get $opts -window]
    set tol    [dict get $opts -tol]
    set guard  [dict get $opts -guard]

    # table
    set path   [rf::datafile transient.dat]
    set tbl    [rf::read_table $path]
    set t      [rf::column $tbl time]
    set src    [rf::column $tbl v(src)]
    set out    [rf::column $tbl v(out)]
    set rng    [rf::column $tbl range]
    set expect [rf::column $tbl expect]
    if {[catch {rf::drop_repeats $t $src $out $rng $expect} cols]} {
        rf::fail "$path: time: $cols"
    }
    lassign $cols t src out rng expect
    rf::require_rows $t 3 $path

    # loop
    set intervals [intervals $t $expect $path]
    lassign [judge_loop $t $rng $intervals $path] errors runts intervals
    set wants [lmap iv $intervals {dict get $iv want}]
    set highs [lsearch -all -exact $wants 1]
    set lows  [lsearch -all -exact $wants 0]
    set measured [list first_high [lindex $highs 0] low [lindex $lows end] \
                       high [lindex $highs end]]

    # The windows end a guard before each step, because the source's own
    # amplitude edge may begin a little ahead of expect's midpoint.
    set ncyc [expr {int(floor($window*$f0 + 1e-9))}]
    if {$ncyc < 4} {
        rf::fail "window [format %g $window] s holds $ncyc cycle(s) of [format %g $f0] Hz, at least 4 needed"
    }
    foreach {name k} $measured {
        set iv   [lindex $intervals $k]
        set end  [expr {[dict get $iv end] - $guard}]
        set from [expr {$end - $ncyc/$f0}]
        set label "interval [expr {$k + 1}] ($name)"
        if {$from < [dict get $iv start]} {
            rf::fail [format "%s: %s lasts %.3f ns, shorter than the window and its guard" \
                $path $label [expr {([dict get $iv end] - [dict get $iv start])*1e9}]]
        }
        foreach change [dict get $iv changes] {
            if {[lindex $change 0] > $from} {
                rf::fail [format "%s: the range changes at %.3f ns, inside the final window of %s (%.3f to %.3f ns)" \
                    $path [expr {[lindex $change 0]*1e9}] $label [expr {$from*1e9}] [expr {$end*1e9}]]
            }
        }

        # window gain
        set fit_src [window_fit $t $src $f0 $end $ncyc]
        set fit_out [window_fit $t $out $f0 $end $ncyc]
        set a_src [dict get $fit_src amp]
        set a_out [dict get $fit_out amp]
        if {!($a_src > 0)} { rf::fail "$path: no $f0 Hz tone on v(src) in the $label window" }
        if {!($a_out > 0)} { rf::fail "$path: no $f0 Hz tone on v(out) in the $label window" }
        set amp($name)    $a_out
        set finish($name) $end
        set gain($name)   [rf::db20 [expr {2.0*$a_out/$a_src}]]
        set resid($name)  [rf::db20 [expr {[dict get $fit_out resid_rms]/($a_out/sqrt(2.0))}]]
    }

    # Settling is read from the interval's last change, and only when that
    # change goes to the range the interval must end in. Its reference is the
    # gain over the interval's own final window, which still moves as the
    # stage currents settle, so the figure is no settling time to the steady
    # gain.
    foreach {name figure direction} {high settle_ns rising low settle_low_ns falling} {
        set change [lindex [dict get [lindex $intervals [dict get $measured $name]] changes] end]
        if {[lindex $change 1] eq $direction} {
            set settle($figure) [settle_time $t $out $f0 [lindex $change 0] $finish($name) \
                $amp($name) $tol "$path: after the $direction range edge"]
        }
    }

    # harmonics and spur
    foreach name {low high} {
        set fit [rf::harmonic_fit $t $out $f0 [expr {$finish($name) - $ncyc/$f0}] $ncyc $harmonics]
        lassign [dict get $fit amp] a1 a2 a3
        if {!($a1 > 0)} { rf::fail "$path: no $f0 Hz tone on v(out) in the $name window" }
        set hd2($name)  [rf::db20 [expr {$a2/$a1}]]
        set hd3($name)  [rf::db20 [expr {$a3/$a1}]]
        set spur($name) [rf::db20 [expr {[dict get $fit resid_rms]/($a1/sqrt(2.0))}]]
    }

    rf::figure loop_errors        $errors
    rf::figure intervals          [llength $intervals]
    rf::figure range_runts        $runts
    set k 0
    foreach iv $intervals {
        incr k
        if {[dict get $iv decision] ne ""} {
            rf::figure decision_${k}_ns [expr {([dict get $iv decision] - [dict get $iv start])*1e9}]
        }
    }
    rf::figure gain_high_db       $gain(high)
    rf::figure gain_first_high_db $gain(first_high)
    rf::figure gain_low_db        $gain(low)
    foreach figure {settle_ns settle_low_ns} {
        if {[info exists settle($figure)]} {
            rf::figure $figure [expr {$settle($figure)*1e9}]
        }
    }
    rf::figure residual_low_dbc   $resid(low)
    rf::figure residual_high_dbc  $resid(high)
    rf::figure hd2_low_dbc        $hd2(low)
    rf::figure hd3_low_dbc        $hd3(low)
    rf::figure spur_low_dbc       $spur(low)
    rf::figure hd2_high_dbc       $hd2(high)
    rf::figure hd3_high_dbc       $hd3(high)
    rf::figure spur_high_dbc      $spur(high)
}
