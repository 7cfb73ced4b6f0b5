# =============================================================================
# make_tone.tcl   Tone tables for the transient measurement tests
# =============================================================================

# -----------------------------------------------------------------------------
# Options
# -----------------------------------------------------------------------------
# Harmonic amplitudes -a2 .. -a4 apply while low and -b2 .. -b4 after e2, with
# phases -p2 .. -p4 and -q2 .. -q4. The spur at -fspur is added with amplitude
# -spurlow while low and -spurhigh after e2.

set defaults {
    -f0 28e9 -asrc 0.05 -psrc 0.3 -dcsrc 0.0
    -ahigh1 0.3 -alow 0.1 -ahigh 0.32 -pout 0.0 -dcout 0.01
    -taudown 0.0 -tauup 0.0
    -a2 0.0 -a3 0.0 -a4 0.0 -p2 0.7 -p3 1.9 -p4 2.6
    -b2 0.0 -b3 0.0 -b4 0.0 -q2 0.4 -q3 2.2 -q4 1.3
    -spurlow 0.0 -spurhigh 0.0 -fspur 3e9 -pspur 0.5
    -e1 4e-9 -e2 10e-9 -e3 0 -tend 16e-9 -tr 20e-12 -vhigh 1.2
    -h 0.25e-12 -spread 1.0 -seed 1
}
source [file join [file dirname [file normalize [info script]]] gen_options.tcl]
generator_options make_tone.tcl $defaults $argv
set w [expr {2.0*acos(-1.0)*$f0}]

# -----------------------------------------------------------------------------
# Output envelope
# -----------------------------------------------------------------------------
# The amplitude steps from ahigh1 to alow at e1 and to ahigh at e2, each step
# settling exponentially with its own time constant (0 is an instant step).

set a_e2 [expr {$taudown > 0 ? $alow + ($ahigh1 - $alow)*exp(-($e2 - $e1)/$taudown) : $alow}]

proc amplitude {t} {
    global e1 e2 ahigh1 alow ahigh taudown tauup a_e2
    if {$t <= $e1} { return $ahigh1 }
    if {$t <= $e2} {
        if {$taudown > 0} { return [expr {$alow + ($ahigh1 - $alow)*exp(-($t - $e1)/$taudown)}] }
        return $alow
    }
    if {$tauup > 0} { return [expr {$ahigh + ($a_e2 - $ahigh)*exp(-($t - $e2)/$tauup)}] }
    return $ahigh
}

# -----------------------------------------------------------------------------
# Range pin
# -----------------------------------------------------------------------------

# 0 before the ramp centred on te, 1 after it
proc ramp {t te} {
    global tr
    expr {min(max(($t - $te)/$tr + 0.5, 0.0), 1.0)}
}

proc range_pin {t} {
    global e1 e2 e3 vhigh
    set v [expr {1.0 - [ramp $t $e1] + [ramp $t $e2]}]
    if {$e3 > 0} { set v [expr {$v - [ramp $t $e3]}] }
    expr {$vhigh*$v}
}

# -----------------------------------------------------------------------------
# Distortion and spur
# -----------------------------------------------------------------------------

proc extra {t} {
    global w e1 e2 a2 a3 a4 p2 p3 p4 b2 b3 b4 q2 q3 q4 spurlow spurhigh fspur pspur
    set spur [expr {cos(2.0*acos(-1.0)*$fspur*$t + $pspur)}]
    if {$t > $e1 && $t <= $e2} {
        return [expr {$a2*cos(2.0*$w*$t + $p2) + $a3*cos(3.0*$w*$t + $p3)
                      + $a4*cos(4.0*$w*$t + $p4) + $spurlow*$spur}]
    }
    if {$t > $e2} {
        return [expr {$b2*cos(2.0*$w*$t + $q2) + $b3*cos(3.0*$w*$t + $q3)
                      + $b4*cos(4.0*$w*$t + $q4) + $spurhigh*$spur}]
    }
    return 0.0
}

# -----------------------------------------------------------------------------
# Time grid
# -----------------------------------------------------------------------------
# Steps are h (1 - spread/2 + spread u) with u uniform in [0, 1), so the
# default spread of 1 gives h (0.5 + u) and a spread of 0 a uniform grid. The
# times e1, e2 and tend are always on the grid.

expr {srand($seed)}
set times {}
set t 0.0
foreach stop [list $e1 $e2 $tend] {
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

proc field {x} { format %14.7e $x }

set chan [open $file w]
puts $chan [format " %-14s %-14s %-14s %-14s" time v(src) v(out) v(range)]
foreach t $times {
    set src [expr {$asrc*cos($w*$t + $psrc) + $dcsrc}]
    set out [expr {[amplitude $t]*cos($w*$t + $pout) + $dcout + [extra $t]}]
    puts $chan " [field $t] [field $src] [field $out] [field [range_pin $t]] "
}
close $chan
