# =============================================================================
# cp_make.tcl   Generates the compression cases for meas/compression.tcl
# =============================================================================
#
# Usage: tclsh cp_make.tcl FILE ?-name value ...?   (names as in the defaults)
#
# The source EMF steps through equal dB levels of available power, one per
# dwell.  The amplifier is memoryless on the envelope: the output tone
# amplitude follows the Rapp AM-AM of the EMF amplitude a,
#
#   b = g a / (1 + (g a / vsat)^(2p))^(1/(2p)),   g = 10^(gain/20) / 2,
#
# times a gain bump of height bump dB (Gaussian in input dBm, centred on
# bumpat, standard deviation bumpwidth) for the expansion case.  A vsat of 0
# turns compression off.  The collector-emitter voltages of Q2 and Q3 are
# vdc less q2 or q3 times the output tone, in the columns vce_q2 and vce_q3
# unless vce is 0.
#
# A list of input levels (dBm) in pins replaces pin0 and step. The column
# strong, written unless strong is 0, reads 1 at every level whose input is
# at or above trip, from sdelay after the level's start. Levels numbered
# (from 1) in weak read 0 whatever their input, and those in toggle swing
# between 0 and 1 with period tperiod.

# -----------------------------------------------------------------------------
# Options
# -----------------------------------------------------------------------------

set defaults {
    -f0       28e9
    -dwell    1.5e-9
    -levels   16
    -extra    0
    -pin0     -40
    -step     2
    -gain     20
    -vsat     0.3
    -p        2
    -bump     0
    -bumpat   -26
    -bumpwidth 3
    -psrc     0.3
    -pout     1.1
    -dcout    0.01
    -tau      50e-12
    -h3       0.3
    -h        0.6e-12
    -seed     1
    -vdc      1.2
    -q2       0.5
    -q3       1.5
    -vce      1
    -pins     {}
    -trip     -27
    -weak     {}
    -toggle   {}
    -strong   1
    -sdelay   0.3e-9
    -tperiod  0.2e-9
}
source [file join [file dirname [file normalize [info script]]] gen_options.tcl]
generator_options cp_make.tcl $defaults $argv
set w [expr {2.0*acos(-1.0)*$f0}]
set g [expr {10.0**($gain/20.0)/2.0}]

# -----------------------------------------------------------------------------
# Levels
# -----------------------------------------------------------------------------

# The extra time after the last whole dwell runs at one level more.
if {[llength $pins]} {
    set levels [llength $pins]
} else {
    for {set k 0} {$k < $levels} {incr k} { lappend pins [expr {$pin0 + $k*$step}] }
}
set count [expr {$levels + ($extra > 0)}]
if {$extra > 0} { lappend pins [expr {[lindex $pins end] + $step}] }
set emf {}
set linear {}
set amplitude {}
set reads {}
for {set k 0} {$k < $count} {incr k} {
    set pin [lindex $pins $k]
    if {$k + 1 in $toggle} {
        lappend reads toggle
    } elseif {$k + 1 in $weak} {
        lappend reads 0
    } else {
        lappend reads [expr {$pin >= $trip}]
    }
    set a [expr {sqrt(8.0*50.0*1e-3*10.0**($pin/10.0))}]
    set b [expr {$g*$a}]
    if {$vsat > 0} {
        set b [expr {$b/(1.0 + ($g*$a/$vsat)**(2.0*$p))**(1.0/(2.0*$p))}]
    }
    set b [expr {$b*10.0**($bump*exp(-0.5*(($pin - $bumpat)/$bumpwidth)**2)/20.0)}]
    lappend emf $a
    lappend linear [expr {$g*$a}]
    lappend amplitude $b
}

# -----------------------------------------------------------------------------
# Time grid
# -----------------------------------------------------------------------------

# Steps are h (0.5 + u), u uniform in [0, 1), with every level edge and the
# end of the record on the grid.
expr {srand($seed)}
set stops {}
for {set k 1} {$k <= $levels} {incr k} { lappend stops [expr {$k*$dwell}] }
if {$extra > 0} { lappend stops [expr {$levels*$dwell + $extra}] }
set times {}
set t 0.0
foreach stop $stops {
    while {$t < $stop - 0.25*$h} {
        lappend times $t
        set t [expr {$t + $h*(0.5 + rand())}]
    }
    set t $stop
}
lappend times $t

# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

# The output settles to each new level with time constant tau; the third
# harmonic carries a share h3 of the fundamental lost to compression.
proc field {x} { format %14.7e $x }

set chan [open $file w]
set header [list time v(src) v(out)]
if {$vce} { lappend header vce_q2 vce_q3 }
if {$strong} { lappend header strong }
puts $chan " [join [lmap name $header {format %-14s $name}] { }]"
foreach t $times {
    set k [expr {min(int(floor($t/$dwell + 1e-9)), $count - 1)}]
    set b [lindex $amplitude $k]
    if {$k > 0 && $tau > 0} {
        set b [expr {$b + ([lindex $amplitude $k-1] - $b)*exp(-($t - $k*$dwell)/$tau)}]
    }
    set lost [expr {[lindex $linear $k] - [lindex $amplitude $k]}]
    set src [expr {[lindex $emf $k]*cos($w*$t + $psrc)}]
    set out [expr {$b*cos($w*$t + $pout) + $dcout + $h3*$lost*cos(3.0*$w*$t + 3.0*$pout)}]
    set row [list $t $src $out]
    if {$vce} {
        set tone [expr {$b*cos($w*$t + $pout)}]
        lappend row [expr {$vdc - $q2*$tone}] [expr {$vdc - $q3*$tone}]
    }
    if {$strong} {
        set since [expr {$t - $k*$dwell}]
        set now [lindex $reads $k]
        if {$since < $sdelay} {
            set now [expr {$k > 0 ? [lindex $reads $k-1] : 0}]
            if {$now eq "toggle"} { set now 0 }
        }
        if {$now eq "toggle"} {
            set now [expr {int(floor(($since - $sdelay)/(0.5*$tperiod))) % 2 == 0}]
        }
        lappend row $now
    }
    puts $chan " [join [lmap x $row {field $x}] { }] "
}
close $chan
