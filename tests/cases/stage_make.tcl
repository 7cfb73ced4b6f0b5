# =============================================================================
# stage_make.tcl   Generates stage records for meas/stage.tcl
# =============================================================================
#
# Usage: tclsh stage_make.tcl DIR ?-name value ...?   (names as in the defaults)
#
# Writes DIR/stage1, stage2 and stage3, each with stage_high.dat and
# stage_low.dat, as the stage bench would, for a chain that is linear
# except where asked. Every tone is A cos(w t + phi). In the record of stage
# k the drive steps up 2 dB a dwell from drive1, drive2 or drive3; the node
# ahead of stages 2 and 3 answers the injected current with z1 or z2 (ohm,
# at angle zdeg); the stage output follows its gain (g1 S, g2, g3 ohm, at
# angle gdeg), times lowK in the low range, and stage 1's low-range output
# in the last level also times last1. The last level of stage 3's output is
# cut by drop3 dB. In stage 2's record the last level's node voltages, m1
# and m2 alike, are times squash2, as when the stage's own input compresses
# the node that drives it. Stage 1's record carries the whole chain, whose
# output in the last level is cut by dropchain dB. The collector-emitter voltage of stage k is
# vdc plus vce times its output node voltage.

set defaults {
    -f0      28e9
    -dwell   0.75e-9
    -levels  5
    -h       1e-12
    -drive1  0.02
    -drive2  1e-3
    -drive3  2e-3
    -z1      100
    -z2      40
    -zdeg    -20
    -g1      0.01
    -g2      3
    -g3      20
    -gdeg    30
    -low1    1
    -low2    0.5
    -low3    0.8
    -last1   1
    -squash2 1
    -drop3   0
    -dropchain 0
    -vdc     1.2
    -vce     0.5
}
source [file join [file dirname [file normalize [info script]]] gen_options.tcl]
generator_options stage_make.tcl $defaults $argv
set dir $file

set w   [expr {2.0*acos(-1.0)*$f0}]
set rad [expr {acos(-1.0)/180.0}]
set n   [expr {int(round($levels*$dwell/$h))}]

# -----------------------------------------------------------------------------
# Tones of one record
# -----------------------------------------------------------------------------

# amplitude and phase of each column in level k; stage 1's drive is the
# source's open-circuit voltage, twice the incident wave
proc tones {stage range k} {
    foreach name {drive1 drive2 drive3 z1 z2 zdeg g1 g2 g3 gdeg low1 low2 low3 last1 squash2 drop3 dropchain} {
        upvar #0 $name $name
    }
    set step [expr {pow(10, 0.1*$k)}]
    set factor(1) [expr {$range eq "low" ? $low1 : 1.0}]
    set factor(2) [expr {$range eq "low" ? $low2 : 1.0}]
    set factor(3) [expr {$range eq "low" ? $low3 : 1.0}]
    set last [expr {$k == $::levels - 1}]
    set cut  [expr {$last ? pow(10, -$drop3/20.0) : 1.0}]
    if {$last && $range eq "low"} { set factor(1) [expr {$factor(1)*$last1}] }
    array set amp {src 0 i2 0 i3 0 m1 0 m2 0 out 0}
    array set deg {src 0 i2 0 i3 0 m1 0 m2 0 out 0}
    switch $stage {
        1 {
            set a [expr {$drive1*$step}]
            set amp(src) [expr {2.0*$a}]
            set amp(m1)  [expr {$a*$g1*$factor(1)*$z1}]
            set deg(m1)  [expr {$gdeg + $zdeg}]
            set amp(m2)  [expr {$amp(m1)/$z1*$g2*$factor(2)*$z2}]
            set deg(m2)  [expr {2*$gdeg + $zdeg}]
            set amp(out) [expr {$amp(m2)/$z2*$g3*$factor(3)*($last ? pow(10, -$dropchain/20.0) : 1.0)}]
            set deg(out) [expr {3*$gdeg}]
        }
        2 {
            set squash [expr {$last ? $squash2 : 1.0}]
            set amp(i2) [expr {$drive2*$step}]
            set amp(m1) [expr {$amp(i2)*$z1*$squash}]
            set deg(m1) $zdeg
            set amp(m2) [expr {$amp(i2)*$g2*$factor(2)*$z2*$squash}]
            set deg(m2) [expr {$gdeg + $zdeg}]
        }
        3 {
            set amp(i3)  [expr {$drive3*$step}]
            set amp(m2)  [expr {$amp(i3)*$z2}]
            set deg(m2)  $zdeg
            set amp(out) [expr {$amp(i3)*$g3*$factor(3)*$cut}]
            set deg(out) $gdeg
        }
    }
    list [array get amp] [array get deg]
}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

foreach stage {1 2 3} {
    file mkdir [file join $dir stage$stage]
    foreach range {high low} {
        set chan [open [file join $dir stage$stage stage_$range.dat] w]
        puts $chan " time v(src) i(vprobe2) i(vprobe3) v(xdut.m1) v(xdut.m2) v(out) vce1 vce2 vce3"
        for {set k 0} {$k < $levels} {incr k} {
            lassign [tones $stage $range $k] amps degs
            set level($k) [list $amps $degs]
        }
        for {set i 0} {$i <= $n} {incr i} {
            set t [expr {$i*$h}]
            set k [expr {min(int(floor($t/$dwell + 1e-9)), $levels - 1)}]
            lassign $level($k) amps degs
            set row [format " %.9e" $t]
            set value {}
            foreach col {src i2 i3 m1 m2 out} {
                set v [expr {[dict get $amps $col]*cos($w*$t + [dict get $degs $col]*$rad)}]
                dict set value $col $v
                append row [format " %.9e" $v]
            }
            foreach node {m1 m2 out} {
                append row [format " %.9e" [expr {$vdc + $vce*[dict get $value $node]}]]
            }
            puts $chan $row
        }
        close $chan
    }
}
