# =============================================================================
# make_tone.tcl   Closed-loop records for the transient measurement tests
# =============================================================================

# -----------------------------------------------------------------------------
# Options
# -----------------------------------------------------------------------------
# Lists with one entry an interval: expect, asrc, ghigh, glow. Lists with one
# entry a range edge: edges, taus. The range starts at range0 and toggles at
# every edge. Each runt is a triple {time height width} added to the range
# column. Harmonic amplitudes -a2 .. -a4 and the spur -spurlow apply in the
# second interval, -b2 .. -b4 and -spurhigh in the third. Columns named in
# -drop are left out.

set defaults {
    -f0 28e9 -psrc 0.3 -dcsrc 0.0 -pout 0.0 -dcout 0.01
    -steps {4e-9 10e-9} -tend 16e-9 -expect {1 0 1}
    -asrc {0.02 0.05 0.02} -ghigh {15 6 16} -glow {5 2 5}
    -range0 0 -edges {0.75e-9 5.25e-9 11.5e-9} -taus {} -runts {}
    -a2 0.0 -a3 0.0 -a4 0.0 -p2 0.7 -p3 1.9 -p4 2.6
    -b2 0.0 -b3 0.0 -b4 0.0 -q2 0.4 -q3 2.2 -q4 1.3
    -spurlow 0.0 -spurhigh 0.0 -fspur 3e9 -pspur 0.5
    -tr 20e-12 -h 0.25e-12 -spread 1.0 -seed 1 -drop {}
}
source [file join [file dirname [file normalize [info script]]] gen_options.tcl]
generator_options make_tone.tcl $defaults $argv
set w [expr {2.0*acos(-1.0)*$f0}]

# -----------------------------------------------------------------------------
# Ramps and intervals
# -----------------------------------------------------------------------------

proc interval {t} {
    global steps
    set k 0
    foreach s $steps {
        if {$t < $s} { break }
        incr k
    }
    return $k
}

# Both levels are sums of ramps {centre height ...} on a base. The ramps are
# taken in time order, so the sum stops at the first that has not begun.
proc ramps {t base list} {
    global tr
    set v $base
    foreach {te height} $list {
        set x [expr {($t - $te)/$tr + 0.5}]
        if {$x <= 0.0} { break }
        set v [expr {$v + $height*min($x, 1.0)}]
    }
    return $v
}

set expect_ramps {}
foreach s $steps before [lrange $expect 0 end-1] after [lrange $expect 1 end] {
    lappend expect_ramps $s [expr {$after - $before}]
}

set range_ramps {}
set sign [expr {$range0 ? -1 : 1}]
foreach e $edges {
    lappend range_ramps $e $sign
    set sign [expr {-$sign}]
}
foreach {at height width} $runts {
    lappend range_ramps $at $height [expr {$at + $width}] [expr {-$height}]
}
set range_ramps [lsort -real -stride 2 -index 0 $range_ramps]

# -----------------------------------------------------------------------------
# Gain envelope
# -----------------------------------------------------------------------------
# The output amplitude is asrc times the gain of the interval's range, times
# 1 + d, where d is the relative error left by the last range edge. An edge
# sets d so that the amplitude is continuous through it, and d then decays
# with that edge's time constant (0 is an instant step). The input steps
# carry d across unchanged.

set settle {}
set d 0.0
set state $range0
set previous -Inf
set tau_before 0.0
foreach e $edges tau [lrange [concat $taus [lrepeat [llength $edges] 0.0]] 0 [llength $edges]-1] {
    if {$tau_before > 0} {
        set d [expr {$d*exp(-($e - $previous)/$tau_before)}]
    } else {
        set d 0.0
    }
    set k [interval $e]
    set old [lindex [expr {$state ? $ghigh : $glow}] $k]
    set state [expr {!$state}]
    set new [lindex [expr {$state ? $ghigh : $glow}] $k]
    set d [expr {(1.0 + $d)*$old/$new - 1.0}]
    lappend settle [list $e $tau $d $state]
    set previous $e
    set tau_before $tau
}

# amplitude at t in interval k, after the first j range edges
proc amplitude {t k j} {
    global settle range0 asrc ghigh glow
    set state $range0
    set d 0.0
    if {$j > 0} {
        lassign [lindex $settle $j-1] e tau d_edge state
        if {$tau > 0} { set d [expr {$d_edge*exp(-($t - $e)/$tau)}] }
    }
    set g [lindex [expr {$state ? $ghigh : $glow}] $k]
    expr {[lindex $asrc $k]*$g*(1.0 + $d)}
}

# -----------------------------------------------------------------------------
# Distortion and spur
# -----------------------------------------------------------------------------

proc extra {t k} {
    global w a2 a3 a4 p2 p3 p4 b2 b3 b4 q2 q3 q4 spurlow spurhigh fspur pspur
    set spur [expr {cos(2.0*acos(-1.0)*$fspur*$t + $pspur)}]
    switch $k {
        1 {
            return [expr {$a2*cos(2.0*$w*$t + $p2) + $a3*cos(3.0*$w*$t + $p3)
                          + $a4*cos(4.0*$w*$t + $p4) + $spurlow*$spur}]
        }
        2 {
            return [expr {$b2*cos(2.0*$w*$t + $q2) + $b3*cos(3.0*$w*$t + $q3)
                          + $b4*cos(4.0*$w*$t + $q4) + $spurhigh*$spur}]
        }
    }
    return 0.0
}

# -----------------------------------------------------------------------------
# Time grid
# -----------------------------------------------------------------------------
# Steps are h (1 - spread/2 + spread u) with u uniform in [0, 1), so the
# default spread of 1 gives h (0.5 + u) and a spread of 0 a uniform grid.
# Every input step, range edge and the end are on the grid.

expr {srand($seed)}
set stops [lsort -real -unique [lmap x [concat $steps $edges $tend] {expr {min($x, $tend)}}]]
set times {}
set t 0.0
foreach stop $stops {
    while {$t < $stop - 0.25*$h} {
        lappend times $t
        set t [expr {$t + $h*(1.0 - 0.5*$spread + $spread*rand())}]
    }
    set t $stop
}
lappend times $tend

# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

set names {time v(src) v(out) range expect}
set keep [lmap name $names {expr {$name ni $drop}}]

proc field {x} { format %14.7e $x }

set chan [open $file w]
set header {}
foreach name $names use $keep {
    if {$use} { lappend header [format %-14s $name] }
}
puts $chan " [join $header { }]"
set k 0
set j 0
foreach t $times {
    while {$k < [llength $steps] && $t >= [lindex $steps $k]} { incr k }
    while {$j < [llength $settle] && $t >= [lindex $settle $j 0]} { incr j }
    set src [expr {[lindex $asrc $k]*cos($w*$t + $psrc) + $dcsrc}]
    set out [expr {[amplitude $t $k $j]*cos($w*$t + $pout) + $dcout + [extra $t $k]}]
    set row {}
    foreach x [list $t $src $out [ramps $t $range0 $range_ramps] [ramps $t [lindex $expect 0] $expect_ramps]] use $keep {
        if {$use} { lappend row [field $x] }
    }
    puts $chan " [join $row { }] "
}
close $chan
