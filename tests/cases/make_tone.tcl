# tests/cases/make_tone.tcl -- generates the tone cases for meas/transient.tcl
#
# Writes an ngspice-wrdata-like table (time, v(src), v(out), v(range)) on an
# uneven time grid, the way a transient run leaves it:
#
#   v(src)   = asrc cos(w t + psrc) + dcsrc,                  w = 2 pi f0
#   v(out)   = a(t) cos(w t + pout) + dcout  [+ a2 cos(2 w t + p2) while low]
#   v(range) = vhigh, ramping (over tr) to 0 centred on e1, back to vhigh
#              centred on e2 [and down again centred on e3, when e3 > 0]
#
# with the output amplitude
#   a(t) = ahigh1                                           t <= e1
#        = alow  + (ahigh1 - alow) exp(-(t - e1)/taudown)    e1 < t <= e2
#        = ahigh + (a(e2) - ahigh) exp(-(t - e2)/tauup)      t > e2
# (a time constant of 0 is an instant step).  The step between samples is
# h (0.5 + u), u uniform in [0, 1) from a generator seeded with seed; e1, e2
# and tend are grid points.
#
# Usage: tclsh make_tone.tcl FILE ?-name value ...?   (names as in defaults)

set defaults {
    -f0 28e9 -asrc 0.05 -psrc 0.3 -dcsrc 0.0
    -ahigh1 0.3 -alow 0.1 -ahigh 0.32 -pout 0.0 -dcout 0.01
    -taudown 0.0 -tauup 0.0 -a2 0.0 -p2 0.7
    -e1 4e-9 -e2 10e-9 -e3 0 -tend 16e-9 -tr 20e-12 -vhigh 1.2
    -h 0.25e-12 -seed 1
}
if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh make_tone.tcl FILE ?-name value ...?"
    exit 2
}
set opts $defaults
foreach {name value} [lrange $argv 1 end] {
    if {![dict exists $defaults $name]} {
        puts stderr "make_tone.tcl: unknown option $name"
        exit 2
    }
    dict set opts $name $value
}
foreach {name value} $opts { set [string range $name 1 end] $value }
set file [lindex $argv 0]
set w [expr {2.0*acos(-1.0)*$f0}]

# amplitude at e2, where the rise starts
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

# uneven grid with e1, e2 and tend on it
expr {srand($seed)}
set times {}
set t 0.0
foreach stop [list $e1 $e2 $tend] {
    while {$t < $stop - 0.25*$h} {
        lappend times $t
        set t [expr {$t + $h*(0.5 + rand())}]
    }
    set t $stop
}
lappend times $tend

proc field {x} { format %14.7e $x }

set chan [open $file w]
puts $chan [format " %-14s %-14s %-14s %-14s" time v(src) v(out) v(range)]
foreach t $times {
    set src [expr {$asrc*cos($w*$t + $psrc) + $dcsrc}]
    set out [expr {[amplitude $t]*cos($w*$t + $pout) + $dcout}]
    if {$t > $e1 && $t <= $e2} {
        set out [expr {$out + $a2*cos(2.0*$w*$t + $p2)}]
    }
    puts $chan " [field $t] [field $src] [field $out] [field [range_pin $t]] "
}
close $chan
