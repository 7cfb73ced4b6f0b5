# =============================================================================
# stability.tcl   Oscillation count at the interstage nodes
# =============================================================================

source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval stability {
    variable min_points       50
    variable max_first_hz     1e9
    variable max_step_deg     60.0
    variable end_target_deg  -90.0
    variable end_window_deg   45.0
    variable GHz              1e9
    variable defaults {
        -nodes  {c1x m1 b2x c2x m2 b3x}
        -ranges {high low}
    }
}

# -----------------------------------------------------------------------------
# Options
# -----------------------------------------------------------------------------

# rf::options takes numbers only, and these options are lists of names.
proc stability::options {argv} {
    variable defaults
    set known [join [dict keys $defaults] {, }]
    if {[llength $argv] % 2} {
        rf::fail "usage: options are $known, each with a value"
    }
    set options $defaults
    foreach {name value} $argv {
        if {![dict exists $defaults $name]} {
            rf::fail "unknown option $name (known: $known)"
        }
        if {[catch {llength $value} count] || $count == 0} {
            rf::fail "option $name needs a list of names, not \"$value\""
        }
        foreach item $value {
            if {![regexp {^[A-Za-z0-9]+$} $item]} {
                rf::fail "option $name: \"$item\" is not a name (letters and digits)"
            }
        }
        if {[llength [lsort -unique $value]] != $count} {
            rf::fail "option $name lists a name twice ($value)"
        }
        dict set options $name $value
    }
    return $options
}

# -----------------------------------------------------------------------------
# Phase
# -----------------------------------------------------------------------------

proc stability::wrap {degrees} {
    expr {$degrees - 360.0*ceil(($degrees - 180.0)/360.0)}
}

proc stability::phase {z} {
    lassign $z re im
    wrap [expr {atan2($im, $re)*180.0/acos(-1.0)}]
}

# -----------------------------------------------------------------------------
# One node
# -----------------------------------------------------------------------------
# Returns a dict: pairs, phase_end (wrapped, deg), rez_min (ohm), rez_hz.

proc stability::measure {range node} {
    variable min_points
    variable max_first_hz
    variable max_step_deg
    variable end_target_deg
    variable end_window_deg
    variable GHz

    set path  [rf::datafile stability_${range}_$node.dat]
    set table [rf::read_table $path]
    set freq  [rf::column  $table frequency]
    set z     [rf::ccolumn $table z]
    rf::require_rows $freq $min_points $path
    rf::require_increasing $freq "$path: frequency"
    if {[lindex $freq 0] > $max_first_hz} {
        rf::fail "$path: the sweep starts at [format %g [expr {[lindex $freq 0]/$GHz}]] GHz,\
            above [format %g [expr {$max_first_hz/$GHz}]] GHz"
    }

    # magnitude and real part
    set rez_min Inf
    set rez_hz  {}
    foreach f $freq point $z {
        set magnitude [rf::cabs $point]
        if {$magnitude == 0.0 || $magnitude == Inf} {
            rf::fail "$path: |z| is $magnitude at [format %.4g [expr {$f/$GHz}]] GHz"
        }
        set re [lindex $point 0]
        if {$re < $rez_min} {
            set rez_min $re
            set rez_hz  $f
        }
    }

    # unwrap from the first point
    set previous  [phase [lindex $z 0]]
    set unwrapped $previous
    set f_previous [lindex $freq 0]
    foreach f [lrange $freq 1 end] point [lrange $z 1 end] {
        set now  [phase $point]
        set step [wrap [expr {$now - $previous}]]
        if {abs($step) > $max_step_deg} {
            rf::fail "$path: the phase at node $node ($range range) steps by\
                [format %.1f $step] deg between [format %.4g [expr {$f_previous/$GHz}]]\
                and [format %.4g [expr {$f/$GHz}]] GHz, too coarse to unwrap"
        }
        set unwrapped [expr {$unwrapped + $step}]
        set previous  $now
        set f_previous $f
    }

    # The turn count holds only once the impedance has settled at its
    # capacitive limit.
    set phase_end $previous
    if {abs($phase_end - $end_target_deg) > $end_window_deg} {
        rf::fail "$path: the phase at the last point ([format %.4g [expr {[lindex $freq end]/$GHz}]]\
            GHz) is [format %.1f $phase_end] deg, not within [format %g $end_window_deg] deg of\
            [format %g $end_target_deg], so the sweep stops short of the capacitive limit"
    }

    # A negative count means the node shorted to ground has natural
    # frequencies in the right half plane, so the count decides nothing. A
    # positive count is conclusive either way.
    set pairs [expr {round(($unwrapped - $phase_end)/360.0)}]
    if {$pairs < 0} {
        rf::fail "$path: the phase turns by [expr {360*$pairs}] deg, so the circuit with node\
            $node shorted is itself unstable and the count does not hold"
    }

    dict create pairs $pairs phase_end $phase_end rez_min $rez_min rez_hz $rez_hz
}

# -----------------------------------------------------------------------------
# Every node of both ranges
# -----------------------------------------------------------------------------

rf::run stability {
    set options [stability::options $argv]

    set unstable  0
    set phase_min Inf
    set rez_min   Inf
    set rez_hz    {}
    foreach range [dict get $options -ranges] {
        foreach node [dict get $options -nodes] {
            set result [stability::measure $range $node]
            set pairs  [dict get $result pairs]
            rf::figure pairs_${range}_$node $pairs
            if {$pairs > 0} { incr unstable }
            set phase_min [expr {min($phase_min, [dict get $result phase_end])}]
            if {[dict get $result rez_min] < $rez_min} {
                set rez_min [dict get $result rez_min]
                set rez_hz  [dict get $result rez_hz]
            }
        }
    }

    rf::figure unstable_nodes     $unstable
    rf::figure phase_end_min_deg  $phase_min
    rf::figure rez_min_ohm        $rez_min
    rf::figure rez_min_ghz        [expr {$rez_hz/$stability::GHz}]
}
