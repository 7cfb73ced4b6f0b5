# =============================================================================
# compression.tcl   Input compression and comparator trips at 28 GHz
# =============================================================================

source [file join [file dirname [file normalize [info script]]] rf.tcl]

set ppc            64
set z0             50.0
set min_levels     4
set min_rise_db    0.25   ;# half the finest grid step, see check_levels
set small_signal   0.2
set compression    1.0
set known_ranges   {high low}
set collectors     {vce_q2 vce_q3}
set vce_max        1.6    ;# V, npn13G2 model card
set strong_level   0.5
set monotonic_db   1.0
set trips          {high up low down}

# -----------------------------------------------------------------------------
# Options
# -----------------------------------------------------------------------------

# {ranges numeric-options}; -ranges takes a list of range names, so it is
# taken out before rf::options, which accepts positive numbers only.
proc split_options {argv} {
    global known_ranges
    if {[llength $argv] % 2} {
        rf::fail "usage: options are -f0, -dwell, -window, -ranges, each with a value"
    }
    set ranges $known_ranges
    set rest {}
    foreach {name value} $argv {
        if {$name eq "-ranges"} {
            set ranges $value
        } else {
            lappend rest $name $value
        }
    }
    if {[catch {llength $ranges} count] || $count == 0} {
        rf::fail "option -ranges needs a list of ranges from: $known_ranges"
    }
    set seen {}
    foreach range $ranges {
        if {$range ni $known_ranges} {
            rf::fail "option -ranges: unknown range \"$range\" (known: $known_ranges)"
        }
        if {$range in $seen} {
            rf::fail "option -ranges: range $range given twice"
        }
        lappend seen $range
    }
    list $ranges $rest
}

# -----------------------------------------------------------------------------
# Levels of one range
# -----------------------------------------------------------------------------

# Returns {pins gains peaks reads}: input power (dBm) and transducer gain
# (dB) of every whole dwell in the record, for each dwell the greatest
# collector-emitter voltage of Q2 and Q3 in its window, as {q2 q3}, and the
# comparator's reading in that window.
proc measure_levels {path f0 dwell window} {
    global ppc z0 min_levels collectors

    set tbl    [rf::read_table $path]
    set t      [rf::column $tbl time]
    set src    [rf::column $tbl v(src)]
    set out    [rf::column $tbl v(out)]
    set vce    [lmap name $collectors {rf::column $tbl $name}]
    set strong [rf::column $tbl strong]
    if {[catch {rf::drop_repeats $t $src $out $strong {*}$vce} cols]} {
        rf::fail "$path: time: $cols"
    }
    set vce [lassign $cols t src out strong]
    rf::require_rows $t 2 $path

    set pins  {}
    set gains {}
    set peaks {}
    set reads {}
    set k 0
    foreach w [rf::dwell_windows $t $f0 $dwell $window $min_levels $path] {
        lassign $w from ncyc
        set end [expr {$from + $ncyc/$f0}]
        incr k
        set a_src [dict get [rf::tone_fit $t $src $f0 $from $ncyc $ppc] amp]
        set a_out [dict get [rf::tone_fit $t $out $f0 $from $ncyc $ppc] amp]
        if {!($a_src > 0)} { rf::fail "$path: no [format %g $f0] Hz tone on v(src) at level $k" }
        if {!($a_out > 0)} { rf::fail "$path: no [format %g $f0] Hz tone on v(out) at level $k" }
        lappend pins  [rf::db10 [expr {$a_src*$a_src/(8.0*$z0)/1e-3}]]
        lappend gains [rf::db20 [expr {2.0*$a_out/$a_src}]]
        lappend peaks [lmap v $vce {rf::window_max $t $v $from $end}]
        lappend reads [reading $t $strong $from $end "$path: level $k"]
    }
    list $pins $gains $peaks $reads
}

# -----------------------------------------------------------------------------
# Checks on the levels
# -----------------------------------------------------------------------------

# Levels 0.5 dB apart near the thresholds read up to a few thousandths of a
# dB less from their fits, so the least rise accepted is half that step.
proc check_levels {path pins gains} {
    global min_rise_db small_signal
    for {set k 1} {$k < [llength $pins]} {incr k} {
        set rise [expr {[lindex $pins $k] - [lindex $pins $k-1]}]
        if {!($rise >= $min_rise_db)} {
            rf::fail [format "%s: level %d (%.3f dBm) rises %.3f dB from level %d, at least %g dB needed" \
                $path [expr {$k + 1}] [lindex $pins $k] $rise $k $min_rise_db]
        }
    }
    set change [expr {[lindex $gains 1] - [lindex $gains 0]}]
    if {abs($change) > $small_signal} {
        rf::fail [format "%s: the gain moves %.3f dB from level 1 to level 2, more than %g dB, so level 1 is not small-signal" \
            $path $change $small_signal]
    }
}

# -----------------------------------------------------------------------------
# Collector peaks
# -----------------------------------------------------------------------------

# collector peaks {q2 q3} at the point, between the same two levels
proc peaks_at {peaks k frac} {
    set q2 [rf::between [lmap pair $peaks {lindex $pair 0}] $k $frac]
    set q3 [rf::between [lmap pair $peaks {lindex $pair 1}] $k $frac]
    list $q2 $q3
}

# Greatest input at which neither collector passes vce_max, interpolated
# between the last level within it and the first beyond it. Returns
# {pin bound}. A record that never passes gives its last level as a lower
# bound (bound 1), and one already past at its first level gives that level
# as an upper bound (bound -1).
proc collector_limit {pins peaks} {
    global vce_max
    set k 0
    foreach pin $pins pair $peaks {
        set peak [tcl::mathfunc::max {*}$pair]
        if {$peak > $vce_max} {
            if {$k == 0} { return [list $pin -1] }
            set frac [expr {($vce_max - $last)/($peak - $last)}]
            return [list [expr {$last_pin + $frac*($pin - $last_pin)}] 0]
        }
        set last $peak
        set last_pin $pin
        incr k
    }
    list [lindex $pins end] 1
}

# -----------------------------------------------------------------------------
# Comparator
# -----------------------------------------------------------------------------

# A level reads strong when the comparator stays above 0.5 through its
# window, weak when it stays at or below, and toggles otherwise.
proc reading {ts vs from to what} {
    global strong_level
    set above 0
    set below 0
    foreach t $ts v $vs {
        if {$t < $from || $t > $to} { continue }
        if {$v > $strong_level} { incr above } else { incr below }
    }
    if {$above + $below == 0} { rf::fail "$what: no sample of strong in the window" }
    if {$below == 0} { return strong }
    if {$above == 0} { return weak }
    return toggles
}

# The trip lies midway between the last level that reads weak and the first
# level after it that reads strong, and its resolution is half their
# spacing. Levels that toggle between them are passed over, so a lone
# toggling level lies about at the trip. Returns {pin bound res}. A record
# in which strong never reads 1 gives its last level as a lower bound
# (bound 1), and one with no weak level below the first strong one gives
# that level as an upper bound (bound -1). A bound has no resolution.
proc trip_point {pins reads} {
    set first [lsearch -exact $reads strong]
    if {$first < 0} {
        return [list [lindex $pins end] 1 {}]
    }
    set weak [lsearch -exact -all [lrange $reads 0 $first-1] weak]
    if {[llength $weak] == 0} {
        return [list [lindex $pins $first] -1 {}]
    }
    set below [lindex $pins [lindex $weak end]]
    set above [lindex $pins $first]
    list [expr {0.5*($below + $above)}] 0 [expr {0.5*($above - $below)}]
}

# Levels at or above the trip plus 1 dB that do not read strong. The
# millidecibel of slack keeps a level on that edge from dropping out on the
# rounding of its fitted input.
proc weak_above {pins reads trip} {
    global monotonic_db
    set count 0
    foreach pin $pins read $reads {
        if {$pin >= $trip + $monotonic_db - 1e-3 && $read ne "strong"} { incr count }
    }
    return $count
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

rf::run compression {
    lassign [split_options $argv] ranges numeric
    set opts [rf::options $numeric {-f0 28e9 -dwell 1.5e-9 -window 0.5e-9}]
    set f0     [dict get $opts -f0]
    set dwell  [dict get $opts -dwell]
    set window [dict get $opts -window]

    set ncyc [expr {int(floor($window*$f0 + 1e-9))}]
    if {$ncyc < 4} {
        rf::fail "window [format %g $window] s holds $ncyc cycle(s) of [format %g $f0] Hz, at least 4 needed"
    }
    if {$window > $dwell*(1.0 + 1e-9)} {
        rf::fail "window [format %g $window] s does not fit in a dwell of [format %g $dwell] s"
    }

    foreach range $ranges {
        set path [rf::datafile compression_$range.dat]
        lassign [measure_levels $path $f0 $dwell $window] pins gains peaks reads
        check_levels $path $pins $gains
        lassign [rf::compression_point $pins $gains $compression] ip1db bound k frac
        lassign [peaks_at $peaks $k $frac] vce_q2 vce_q3
        set gain0 [lindex $gains 0]
        set gain_max [tcl::mathfunc::max {*}$gains]

        rf::figure ip1db_${range}_dbm    $ip1db
        rf::figure ip1db_${range}_bound  $bound
        rf::figure op1db_${range}_dbm    [expr {$ip1db + $gain0 - $compression}]
        rf::figure gain0_${range}_db     $gain0
        rf::figure gain_max_${range}_db  $gain_max
        rf::figure expansion_${range}_db [expr {$gain_max - $gain0}]
        rf::figure levels_${range}       [llength $gains]
        rf::figure vce_q2_${range}_v     $vce_q2
        rf::figure vce_q3_${range}_v     $vce_q3
        rf::figure vce_peak_${range}_v   [expr {max($vce_q2, $vce_q3)}]
        lassign [collector_limit $pins $peaks] pin_limit limit_bound
        rf::figure pin_vce_max_${range}_dbm   $pin_limit
        rf::figure pin_vce_max_${range}_bound $limit_bound

        # Weak levels above the trip are not counted when strong never
        # reads 1, because the count would pass for want of a trip.
        set way [dict get $trips $range]
        lassign [trip_point $pins $reads] pin($range) trip_bound($range) res
        set p1db_bound($range) $bound
        set p1db($range) $ip1db
        rf::figure pin_${way}_dbm   $pin($range)
        rf::figure pin_${way}_bound $trip_bound($range)
        if {$res ne ""} { rf::figure pin_${way}_res_db $res }
        if {$trip_bound($range) != 1} {
            rf::figure weak_above_${way}_${range} [weak_above $pins $reads $pin($range)]
        }
    }

    # Figures from a bound are left out, so that a row on them fails.
    if {"high" in $ranges && $trip_bound(high) == 0 && $p1db_bound(high) == 0} {
        rf::figure backoff_db [expr {$p1db(high) - $pin(high)}]
    }
    if {"high" in $ranges && "low" in $ranges
            && $trip_bound(high) == 0 && $trip_bound(low) == 0} {
        rf::figure hysteresis_db [expr {$pin(high) - $pin(low)}]
    }
}
