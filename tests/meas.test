# =============================================================================
# meas.test   Hand-checked cases for the measurement scripts
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# Known misses stay off unless asked for (-constraints knownMiss), and
# tests/all.tcl runs them after the others.
if {"knownMiss" ni [configure -constraints]} { testConstraint knownMiss 0 }

namespace eval ::mt {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        ka_meas_test.[pid]]
    variable Z0 50.0
    variable kB 1.380649e-23
    variable T0 290.0
    variable spiced
    array set spiced {}
    file delete -force $tmp
    file mkdir $tmp
}

# =============================================================================
# Running the scripts
# =============================================================================

# fresh SIGNOFF_DIR with copies
proc mt::folder {name files} {
    variable tmp
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir $dir
    foreach {target source} $files {
        file copy -force $source [file join $dir $target]
    }
    return $dir
}

# script run from the project root
proc mt::run {script dir args} {
    variable root
    set outfile [file join $dir stdout.txt]
    set errfile [file join $dir stderr.txt]
    set here [pwd]
    cd $root
    set ::env(SIGNOFF_DIR) $dir
    set failed [catch {exec tclsh [file join meas $script] {*}$args > $outfile 2> $errfile} msg opts]
    cd $here
    unset ::env(SIGNOFF_DIR)
    set code 0
    if {$failed} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec 2]
        } else {
            error "could not run $script: $msg"
        }
    }
    set chan [open $outfile]; set out [read -nonewline $chan]; close $chan
    set chan [open $errfile]; set err [read -nonewline $chan]; close $chan
    file delete $outfile $errfile
    dict create code $code out $out err $err
}

# figures of a successful run
proc mt::figures {result} {
    if {[dict get $result code] != 0} {
        error "exit [dict get $result code]: [dict get $result err]"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set figs {}
    foreach line [split [dict get $result out] \n] {
        if {![regexp "^(\[A-Za-z0-9_\]+) = ($number)\$" $line -> name value]} {
            error "not a figure line: \"$line\""
        }
        dict set figs $name $value
    }
    return $figs
}

# Each expected figure is a triple {name kind want}. A db figure must lie
# within 0.01 dB, a rel figure within 1e-3 relative, a sample figure (ns)
# within 0.25 ps. The result lists the mismatches and is empty when every
# figure is as expected.
proc mt::check {figs expect} {
    set bad {}
    foreach {name kind want} $expect {
        if {![dict exists $figs $name]} {
            lappend bad "$name missing"
            continue
        }
        set got [dict get $figs $name]
        switch $kind {
            db     { set ok [expr {abs($got - $want) <= 0.01}] }
            rel    { set ok [expr {abs($got - $want) <= 1e-3*abs($want)}] }
            sample { set ok [expr {abs($got - $want) <= 0.25e-3}] }
            exact  { set ok [expr {$got == $want}] }
            below  { set ok [expr {$got < $want}] }
            default { error "kind $kind" }
        }
        if {!$ok} {
            lappend bad [format "%s = %s, expected %s %.8g" $name $got $kind $want]
        }
    }
    return [join $bad "; "]
}

# failed run with one line on stderr
proc mt::fails {result pattern} {
    set bad {}
    if {[dict get $result code] == 0} { lappend bad "exit status 0" }
    if {[dict get $result out] ne ""} { lappend bad "stdout: [dict get $result out]" }
    set err [dict get $result err]
    if {[llength [split $err \n]] != 1 || $err eq ""} {
        lappend bad "stderr is not one line: $err"
    } elseif {![regexp -- $pattern $err]} {
        lappend bad "stderr \"$err\" does not match \"$pattern\""
    }
    return [join $bad "; "]
}

# table of a deck, simulated once
proc mt::spice {deck} {
    variable spiced
    variable cases
    variable tmp
    if {[info exists spiced($deck)]} { return $spiced($deck) }
    set dir [file join $tmp spice]
    file mkdir $dir
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b [file join $cases $deck.cir] >& $deck.log} msg]
    cd $here
    set dat [file join $dir $deck.dat]
    if {![file exists $dat]} {
        error "ngspice $deck.cir wrote no $deck.dat ($msg)"
    }
    set spiced($deck) $dat
}

proc mt::case {name} {
    variable cases
    file join $cases $name
}

# =============================================================================
# Expected S-parameters
# =============================================================================

namespace eval mt::cx {
    proc c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
    proc add {a b} { lassign $a p q; lassign $b r s; c [expr {$p + $r}] [expr {$q + $s}] }
    proc sub {a b} { lassign $a p q; lassign $b r s; c [expr {$p - $r}] [expr {$q - $s}] }
    proc mul {a b} { lassign $a p q; lassign $b r s; c [expr {$p*$r - $q*$s}] [expr {$p*$s + $q*$r}] }
    proc div {a b} {
        lassign $a p q; lassign $b r s
        set d [expr {$r*$r + $s*$s}]
        c [expr {($p*$r + $q*$s)/$d}] [expr {($q*$r - $p*$s)/$d}]
    }
    proc scale {x a} { lassign $a p q; c [expr {$x*$p}] [expr {$x*$q}] }
    proc mag {a} { lassign $a p q; expr {hypot($p, $q)} }
    proc sqrt {a} {
        lassign $a p q
        set r [expr {hypot($p, $q)}]
        set re [expr {sqrt(($r + $p)/2.0)}]
        set im [expr {($q < 0 ? -1.0 : 1.0)*sqrt(($r - $p)/2.0)}]
        c $re $im
    }
    proc exp {a} { lassign $a p q; c [expr {exp($p)*cos($q)}] [expr {exp($p)*sin($q)}] }
    proc cosh {a} { scale 0.5 [add [exp $a] [exp [scale -1 $a]]] }
    proc sinh {a} { scale 0.5 [sub [exp $a] [exp [scale -1 $a]]] }
}

namespace eval mt { namespace path ::mt::cx }

# S from a chain matrix
proc mt::abcd2s {A B C D} {
    variable Z0
    set den [add [add $A [scale [expr {1/$Z0}] $B]] [add [scale $Z0 $C] $D]]
    set s11 [div [sub [add $A [scale [expr {1/$Z0}] $B]] [add [scale $Z0 $C] $D]] $den]
    set s22 [div [sub [add [scale [expr {1/$Z0}] $B] $D] [add $A [scale $Z0 $C]]] $den]
    set s21 [div [c 2] $den]
    set s12 [div [scale 2 [sub [mul $A $D] [mul $B $C]]] $den]
    list $s11 $s21 $s12 $s22
}

# S from Y parameters
proc mt::y2s {Y11 Y12 Y21 Y22} {
    variable Z0
    foreach n {11 12 21 22} { set y$n [scale $Z0 [set Y$n]] }
    set one [c 1]
    set yy [mul $y12 $y21]
    set den [sub [mul [add $one $y11] [add $one $y22]] $yy]
    set s11 [div [add [mul [sub $one $y11] [add $one $y22]] $yy] $den]
    set s22 [div [add [mul [add $one $y11] [sub $one $y22]] $yy] $den]
    set s12 [div [scale -2 $y12] $den]
    set s21 [div [scale -2 $y21] $den]
    list $s11 $s21 $s12 $s22
}

# networks of tests/cases/sp_*.cir
proc mt::network {name f} {
    set w [expr {2.0*acos(-1.0)*$f}]
    switch $name {
        sp_series_l - sp_series_l_coarse {
            set Z [c 0 [expr {$w*1e-9}]]
        }
        sp_series_c { set Z [c 0 [expr {-1.0/($w*30e-15)}]] }
        sp_bp_a     { set Z [c 0 [expr {$w*1.2e-9 - 1.0/($w*27e-15)}]] }
        sp_bp_b     { set Z [c 0 [expr {$w*1.2e-9 - 1.0/($w*22e-15)}]] }
        sp_pi {
            return [y2s [c [expr {1/100.0 + 1/50.0}]] [c [expr {-1/50.0}]] \
                        [c [expr {-1/50.0}]] [c [expr {1/200.0 + 1/50.0}]]]
        }
        sp_line {
            # line of 0.1 m
            set zs [c 100.0 [expr {$w*250e-9}]]
            set yp [c 0 [expr {$w*100e-12}]]
            set gl [scale 0.1 [sqrt [mul $zs $yp]]]
            set Zc [sqrt [div $zs $yp]]
            return [abcd2s [cosh $gl] [mul $Zc [sinh $gl]] [div [sinh $gl] $Zc] [cosh $gl]]
        }
        sp_gain_k_lt1 {
            set Y11 [add [c [expr {1/200.0}]] [div [c 1] [c 20.0 [expr {-1.0/($w*0.3e-12)}]]]]
            return [y2s $Y11 [c 0.002] [c 0.04] [c [expr {1/100.0}]]]
        }
        sp_gain_k_gt1 {
            set Y11 [add [c [expr {1/300.0}]] [div [c 1] [c 25.0 [expr {-1.0/($w*0.3e-12)}]]]]
            return [y2s $Y11 [c -0.002] [c 0.03] [c [expr {1/100.0}]]]
        }
        sp_gain_unilateral {
            return [y2s [c 0.01] [c 0] [c 0.04] [c 0.01]]
        }
        default { error "no network $name" }
    }
    # series element
    abcd2s [c 1] $Z [c 0] [c 1]
}

proc mt::db20 {x} { expr {20.0*log10($x)} }

# sweep of a deck
proc mt::grid {name} {
    set n [expr {$name eq "sp_series_l_coarse" ? 40 : 237}]
    set f {}
    for {set i 0} {$i < $n} {incr i} {
        lappend f [expr {1e9 + $i*59e9/($n - 1)}]
    }
    return $f
}

# Worst frequencies (GHz) follow from each network. A series L is worst at
# the top of the band and a series C at the bottom. The band-pass bp_a
# resonates at 27.96 GHz and is worst at 31.5 GHz, while bp_b resonates at
# 30.97 GHz and is worst at 26.5 GHz. The input R-C branch of the gain blocks
# loads the input more as the frequency rises, so their least k is at 1 GHz.
# Flat networks have no worst frequency.
array set mt::worst {
    sp_series_l        {gain_min 31.5 s11_max 31.5 s22_max 31.5}
    sp_series_l_coarse {gain_min 31.256410256 s11_max 31.256410256}
    sp_series_c        {gain_min 26.5 s11_max 26.5 s22_max 26.5}
    sp_bp_a            {gain_min 31.5 s11_max 31.5 s22_max 31.5}
    sp_bp_b            {gain_min 26.5 s11_max 26.5 s22_max 26.5}
    sp_pi              {}
    sp_line            {s11_max 26.5 s22_max 26.5}
    sp_gain_k_lt1      {gain_min 31.5 s11_max 26.5 k_min 1 delta_max 60}
    sp_gain_k_gt1      {gain_min 31.5 s11_max 26.5 k_min 1 delta_max 1}
    sp_gain_unilateral {}
}

# expected figures of one range
proc mt::expect_range {net range} {
    variable worst
    set f [grid $net]
    set g {}; set r11 {}; set r22 {}; set k {}; set d {}; set band {}
    set i 0
    foreach fi $f {
        lassign [network $net $fi] s11 s21 s12 s22
        lappend g   [db20 [mag $s21]]
        lappend r11 [db20 [mag $s11]]
        lappend r22 [db20 [mag $s22]]
        set delta [sub [mul $s11 $s22] [mul $s12 $s21]]
        set den [expr {2.0*[mag $s12]*[mag $s21]}]
        set num [expr {1.0 - [mag $s11]**2 - [mag $s22]**2 + [mag $delta]**2}]
        lappend k [expr {$den == 0 ? 1e9 : $num/$den}]
        lappend d [mag $delta]
        if {$fi >= 26.5e9*(1 - 1e-9) && $fi <= 31.5e9*(1 + 1e-9)} { lappend band $i }
        incr i
    }
    set e [list \
        gain_min_${range}_db db [tcl::mathfunc::min {*}[pick $g $band]] \
        gain_max_${range}_db db [tcl::mathfunc::max {*}[pick $g $band]] \
        s11_max_${range}_db  db [tcl::mathfunc::max {*}[pick $r11 $band]] \
        s22_max_${range}_db  db [tcl::mathfunc::max {*}[pick $r22 $band]] \
        k_min_${range}       rel [tcl::mathfunc::min {*}$k] \
        delta_max_${range}   rel [tcl::mathfunc::max {*}$d] \
        gain28_${range}_db   db [gain_at $net 28e9]]
    foreach {what ghz} $worst($net) {
        lappend e ${what}_${range}_ghz rel $ghz
    }
    return $e
}

proc mt::pick {list idx} { lmap i $idx {lindex $list $i} }

# gain interpolated in dB
proc mt::gain_at {net f} {
    set grid [grid $net]
    set i 0
    while {[lindex $grid $i+1] < $f} { incr i }
    set f0 [lindex $grid $i]; set f1 [lindex $grid $i+1]
    set g0 [db20 [mag [lindex [network $net $f0] 1]]]
    set g1 [db20 [mag [lindex [network $net $f1] 1]]]
    if {$f == $f0} { return $g0 }
    expr {$g0 + ($g1 - $g0)*($f - $f0)/($f1 - $f0)}
}

# 3 dB bandwidth by bisection
proc mt::bw3db_bp {net L C} {
    set peak -Inf
    foreach f [grid $net] {
        set peak [expr {max($peak, [db20 [mag [lindex [network $net $f] 1]]])}]
    }
    set level [expr {$peak - 3.0}]
    set fr [expr {1.0/(2.0*acos(-1.0)*sqrt($L*$C))}]
    set edges {}
    foreach {a b} [list 1e9 $fr $fr 60e9] {
        set ga [expr {[db20 [mag [lindex [network $net $a] 1]]] - $level}]
        for {set n 0} {$n < 80} {incr n} {
            set m [expr {($a + $b)/2.0}]
            set gm [expr {[db20 [mag [lindex [network $net $m] 1]]] - $level}]
            if {($gm < 0) == ($ga < 0)} { set a $m; set ga $gm } else { set b $m }
        }
        lappend edges [expr {($a + $b)/2.0}]
    }
    expr {([lindex $edges 1] - [lindex $edges 0])/1e9}
}

# =============================================================================
# meas/sparam.tcl
# =============================================================================

# two simulated networks
proc mt::sparam_case {high low} {
    set dir [folder sp_${high}_$low [list \
        sparam_high.dat [spice $high] sparam_low.dat [spice $low]]]
    figures [run sparam.tcl $dir]
}

# expected figures of a pair
proc mt::sparam_expect {high low bw} {
    set e [concat [expect_range $high high] [expect_range $low low]]
    lappend e step_db db [expr {[gain_at $high 28e9] - [gain_at $low 28e9]}]
    lappend e step_lo_db db [expr {[gain_at $high 26.5e9] - [gain_at $low 26.5e9]}]
    lappend e step_hi_db db [expr {[gain_at $high 31.5e9] - [gain_at $low 31.5e9]}]
    lappend e bw3db_high_ghz {*}$bw
}

set mt::bw_a [mt::bw3db_bp sp_bp_a 1.2e-9 27e-15]
set mt::bw_b [mt::bw3db_bp sp_bp_b 1.2e-9 22e-15]

test sparam-names {sparam.tcl prints exactly its figures, each as "name = number"} -body {
    dict keys [mt::sparam_case sp_bp_a sp_series_c]
} -result {gain_min_high_db gain_min_high_ghz gain_max_high_db gain28_high_db s11_max_high_db s11_max_high_ghz s22_max_high_db s22_max_high_ghz k_min_high k_min_high_ghz delta_max_high delta_max_high_ghz bw3db_high_ghz gain_min_low_db gain_min_low_ghz gain_max_low_db gain28_low_db s11_max_low_db s11_max_low_ghz s22_max_low_db s22_max_low_ghz k_min_low k_min_low_ghz delta_max_low delta_max_low_ghz step_db step_lo_db step_hi_db}

test sparam-bp-a-series-c {high: L-C band-pass at 27.96 GHz, low: series C} -body {
    mt::check [mt::sparam_case sp_bp_a sp_series_c] \
        [mt::sparam_expect sp_bp_a sp_series_c [list rel $mt::bw_a]]
} -result {}

test sparam-series-c-bp-a {swapped: the step changes sign, the worst frequencies move, no 3 dB region} -body {
    mt::check [mt::sparam_case sp_series_c sp_bp_a] \
        [mt::sparam_expect sp_series_c sp_bp_a {exact 0}]
} -result {}

test sparam-swap-step {the step of the swapped pair is the negative, and non-zero} -body {
    set a [dict get [mt::sparam_case sp_bp_a sp_series_c] step_db]
    set b [dict get [mt::sparam_case sp_series_c sp_bp_a] step_db]
    list [expr {abs($a) > 1}] [expr {abs($a + $b) < 1e-9}] \
        [dict get [mt::sparam_case sp_bp_a sp_series_c] gain_min_high_ghz] \
        [dict get [mt::sparam_case sp_series_c sp_bp_a] gain_min_high_ghz]
} -result {1 1 31.5 26.5}

# A copy of a simulated table with its header in one case
proc mt::recased {deck how} {
    variable tmp
    set chan [open [spice $deck]]; set text [read $chan]; close $chan
    set lines [split $text \n]
    set copy [file join $tmp $deck.$how.dat]
    set chan [open $copy w]
    puts -nonewline $chan [join [lreplace $lines 0 0 [string to$how [lindex $lines 0]]] \n]
    close $chan
    return $copy
}

# ngspice names vectors without regard to case, so a deck may write s_2_1.
foreach how {lower upper} {
    test sparam-names-$how "column names in $how case give the same figures" -body {
        set dir [mt::folder sp_$how [list \
            sparam_high.dat [mt::recased sp_bp_a $how] sparam_low.dat [mt::recased sp_series_c $how]]]
        set got [mt::figures [mt::run sparam.tcl $dir]]
        expr {$got eq [mt::sparam_case sp_bp_a sp_series_c]}
    } -result 1
}

test sparam-hand-values {hand values: series C 30 fF at 26.5 GHz, series L-C 27 fF 3 dB width 100/(2 pi L)} -body {
    # For a series X, |S21|^2 = 1/(1 + (X/(2 Z0))^2), and the 30 fF gives
    # X = 200.19 ohm at 26.5 GHz. The band-pass is 3 dB (not 3.0103 dB) down
    # where X = +-100 sqrt(10^0.3 - 1) ohm, which X = w L - 1/(w C) turns into
    # a width of 100 sqrt(10^0.3 - 1)/(2 pi L) = 13.2317 GHz. The peak of the
    # sweep, at 28 GHz, is 0.0002 dB below 0 dB.
    set X [expr {1.0/(2*acos(-1)*26.5e9*30e-15)}]
    mt::check [mt::sparam_case sp_bp_a sp_series_c] [list \
        gain_min_low_db db [expr {-10*log10(1 + ($X/100.0)**2)}] \
        gain_min_low_ghz rel 26.5 \
        bw3db_high_ghz rel [expr {100.0*sqrt(10**0.3 - 1)/(2*acos(-1)*1.2e-9)/1e9}]]
} -result {}

test sparam-bp-b-series-l {high: L-C band-pass at 30.97 GHz, low: series L} -body {
    mt::check [mt::sparam_case sp_bp_b sp_series_l] \
        [mt::sparam_expect sp_bp_b sp_series_l [list rel $mt::bw_b]]
} -result {}

test sparam-series-l-bp-b {swapped: series L high} -body {
    mt::check [mt::sparam_case sp_series_l sp_bp_b] \
        [mt::sparam_expect sp_series_l sp_bp_b {exact 0}]
} -result {}

test sparam-gain-k-lt1-gt1 {gain blocks: high with k < 1, low with k > 1} -body {
    set figs [mt::sparam_case sp_gain_k_lt1 sp_gain_k_gt1]
    list [mt::check $figs [mt::sparam_expect sp_gain_k_lt1 sp_gain_k_gt1 {exact 0}]] \
        [expr {[dict get $figs k_min_high] < 1}] [expr {[dict get $figs k_min_low] > 1}]
} -result {{} 1 1}

test sparam-gain-k-gt1-lt1 {gain blocks swapped: high with k > 1, low with k < 1} -body {
    set figs [mt::sparam_case sp_gain_k_gt1 sp_gain_k_lt1]
    list [mt::check $figs [mt::sparam_expect sp_gain_k_gt1 sp_gain_k_lt1 {exact 0}]] \
        [expr {[dict get $figs k_min_high] > 1}] [expr {[dict get $figs k_min_low] < 1}]
} -result {{} 1 1}

test sparam-pi {low: unmatched resistive pi (S11 = -0.2, S22 = +0.4, S21 = 0.4)} -body {
    # By hand, Y = [0.03 -0.02; -0.02 0.025] S and y = 50 Y give the
    # determinant D = 2.5 * 2.25 - 1 = 4.625 of 1 + y. Then S11 =
    # (-0.5 * 2.25 + 1)/D, S22 = (2.5 * -0.25 + 1)/D and S21 = S12 = 2/D.
    set D 4.625
    set s11 [expr {(-0.5*2.25 + 1)/$D}]; set s22 [expr {(2.5*-0.25 + 1)/$D}]
    set s21 [expr {2/$D}]
    set delta [expr {abs($s11*$s22 - $s21*$s21)}]
    mt::check [mt::sparam_case sp_bp_a sp_pi] [concat \
        [mt::sparam_expect sp_bp_a sp_pi [list rel $mt::bw_a]] [list \
        gain28_low_db db [mt::db20 $s21] s11_max_low_db db [mt::db20 [expr {abs($s11)}]] \
        s22_max_low_db db [mt::db20 [expr {abs($s22)}]] delta_max_low rel $delta \
        k_min_low rel [expr {(1 - $s11**2 - $s22**2 + $delta**2)/(2*$s21**2)}]]]
} -result {}

test sparam-line {low: lossy line, |S21| = exp(-R len/(2 Z0)) = exp(-0.1)} -body {
    set s21 [expr {exp(-0.1)}]
    mt::check [mt::sparam_case sp_bp_b sp_line] [concat \
        [mt::sparam_expect sp_bp_b sp_line [list rel $mt::bw_b]] [list \
        gain_min_low_db db [mt::db20 $s21] gain_max_low_db db [mt::db20 $s21] \
        gain28_low_db db [mt::db20 $s21] \
        k_min_low rel [expr {(1 + $s21**4)/(2*$s21**2)}]]]
} -result {}

test sparam-unilateral {S12 = 0 at every point: k unbounded, printed as 1e9} -body {
    mt::check [mt::sparam_case sp_bp_a sp_gain_unilateral] [concat \
        [mt::sparam_expect sp_bp_a sp_gain_unilateral [list rel $mt::bw_a]] [list \
        k_min_low exact 1e9 delta_max_low rel [expr {1/9.0}] \
        gain28_low_db db [mt::db20 [expr {16/9.0}]]]]
} -result {}

test sparam-coarse {28 GHz between sweep points: interpolated in dB; 4 points in the band} -body {
    mt::check [mt::sparam_case sp_bp_a sp_series_l_coarse] \
        [mt::sparam_expect sp_bp_a sp_series_l_coarse [list rel $mt::bw_a]]
} -result {}

test sparam-flat-high-fails {a flat high range has a 3 dB region reaching the sweep ends} -body {
    set dir [mt::folder sp_flat [list sparam_high.dat [mt::spice sp_pi] \
        sparam_low.dat [mt::spice sp_bp_a]]]
    mt::fails [mt::run sparam.tcl $dir] {3 dB region reaches}
} -result {}

test sparam-line-high-fails {the lossy line as high range: 3 dB region reaches the sweep ends} -body {
    set dir [mt::folder sp_line_high [list sparam_high.dat [mt::spice sp_line] \
        sparam_low.dat [mt::spice sp_bp_a]]]
    mt::fails [mt::run sparam.tcl $dir] {3 dB region reaches}
} -result {}

# bad inputs in either place
foreach {name file pattern} {
    empty        sp_empty.dat        {empty file}
    header-only  sp_header_only.dat  {header only}
    nonnumeric   sp_nonnumeric.dat   {"-nan" is not a number}
    short-row    sp_short_row.dat    {8 fields, the header has 9}
    one-row      sp_one_row.dat      {1 point\(s\), at least 2 needed}
    sparse-band  sp_sparse_band.dat  {1 point\(s\) in .* at least 2 needed}
    short-sweep  sp_short_sweep.dat  {do not cover}
    real-s21     sp_real_s21.dat     {S_2_1 has 1 column}
} {
    foreach place {high low} other {low high} {
        test sparam-bad-$name-$place "sparam.tcl fails on $file as the $place range" -body {
            set dir [mt::folder sp_bad [list sparam_$place.dat [mt::case $file] \
                sparam_$other.dat [mt::spice sp_bp_a]]]
            mt::fails [mt::run sparam.tcl $dir] $pattern
        } -result {}
    }
}

foreach place {high low} other {low high} {
    test sparam-missing-$place "sparam.tcl fails without sparam_$place.dat" -body {
        set dir [mt::folder sp_missing [list sparam_$other.dat [mt::spice sp_bp_a]]]
        mt::fails [mt::run sparam.tcl $dir] "sparam_$place.dat: no such file"
    } -result {}
}

test sparam-no-signoff-dir {sparam.tcl fails when SIGNOFF_DIR is unset} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    set here [pwd]; cd $mt::root
    set code [catch {exec tclsh meas/sparam.tcl 2>@1} msg]
    cd $here
    list $code [string match "*SIGNOFF_DIR is not set*" $msg]
} -result {1 1}

# =============================================================================
# meas/noise.tcl
# =============================================================================

# source noise at 290 K
set mt::e2 [expr {4*$mt::kB*$mt::T0*50.0}]

proc mt::noise_case {name high source args} {
    set dir [folder nz_$name [list noise_high.dat $high noise_source.dat $source]]
    figures [run noise.tcl $dir {*}$args]
}

test noise-names {noise.tcl prints exactly its figures} -body {
    dict keys [mt::noise_case names [mt::case nz_flat_3db.dat] [mt::case nz_hand_source.dat]]
} -result {nf28_high_db nf_min_band_high_db nf_max_band_high_db source_check}

test noise-flat-3db {inoise = sqrt(2) sqrt(4 k 290 50): NF = 3.0103 dB} -body {
    mt::check [mt::noise_case flat [mt::case nz_flat_3db.dat] [mt::case nz_hand_source.dat]] {
        nf28_high_db db 3.0103 nf_min_band_high_db db 3.0103 nf_max_band_high_db db 3.0103
        source_check rel 1.0
    }
} -result {}

test noise-hand {F = 2.0 at 27 GHz, 2.5 at 29 GHz: the density is interpolated at 28 GHz} -body {
    # The file holds inoise = sqrt(F) sqrt(4 k T0 50) with F = 1.2, 1.5,
    # 2.2, 2.0, 2.5, 3.0, 5.0 and 8.0 at 1, 20, 26.5, 27, 29, 31.5, 33 and
    # 60 GHz. In the band the least F is 2.0 (27 GHz) and the greatest 3.0
    # (31.5 GHz), and the 28 GHz density is the mean of those at 27 and 29 GHz.
    mt::check [mt::noise_case hand [mt::case nz_hand_high.dat] [mt::case nz_hand_source.dat]] [list \
        nf28_high_db db [expr {20*log10((sqrt(2.0) + sqrt(2.5))/2)}] \
        nf_min_band_high_db db [expr {10*log10(2.0)}] \
        nf_max_band_high_db db [expr {10*log10(3.0)}] source_check rel 1.0]
} -result {}

test noise-rs {-rs 25: the same densities against a 25 ohm source} -body {
    mt::check [mt::noise_case rs [mt::case nz_flat_3db.dat] [mt::case nz_hand_source.dat] -rs 25] [list \
        nf28_high_db db [expr {10*log10(4.0)}] nf_max_band_high_db db [expr {10*log10(4.0)}] \
        source_check rel 2.0]
} -result {}

test noise-ngspice-dtemp {ngspice .noise: matched 6 dB attenuator, all at 290 K by dtemp: NF = 6.0206 dB} -body {
    mt::check [mt::noise_case dtemp [mt::spice nz_atten_dtemp] [mt::spice nz_source_dtemp]] {
        nf28_high_db db 6.0206 nf_min_band_high_db db 6.0206 nf_max_band_high_db db 6.0206
        source_check rel 1.0
    }
} -result {}

test noise-ngspice-320k {source_check reads 320/290 for a source resistor at 320 K} -body {
    mt::check [mt::noise_case hot [mt::spice nz_atten_dtemp] [mt::spice nz_source_320k]] [list \
        source_check rel [expr {320.0/290.0}]]
} -result {}

# Known miss. ngspice 45 gives a resistor with the instance parameter
# temp=16.85 the thermal noise of 317 K instead of 290 K (as if it were
# temp + 273.15 + tnom), so the matched 6 dB attenuator reads NF = 6.41 dB
# and source_check = 1.093. The script is right, and dtemp or .options temp
# give the right noise (noise-ngspice-dtemp).
test noise-ngspice-temp {ngspice .noise: every resistor at temp=16.85: NF = 6.0206 dB, source_check 1} -constraints knownMiss -body {
    mt::check [mt::noise_case temp [mt::spice nz_atten_temp] [mt::spice nz_source_temp]] {
        nf28_high_db db 6.0206 nf_min_band_high_db db 6.0206 nf_max_band_high_db db 6.0206
        source_check rel 1.0
    }
} -result {}

foreach {name file pattern} {
    empty        nz_empty.dat        {empty file}
    header-only  nz_header_only.dat  {header only}
    nonnumeric   nz_nonnumeric.dat   {"inf" is not a number}
    short-row    nz_short_row.dat    {1 fields, the header has 2}
    short-sweep  nz_short_sweep.dat  {do not cover}
    no-28        nz_no_28.dat        {lies outside}
} {
    test noise-bad-$name-high "noise.tcl fails on $file as noise_high.dat" -body {
        mt::fails [mt::run noise.tcl [mt::folder nz_bad [list noise_high.dat [mt::case $file] \
            noise_source.dat [mt::case nz_hand_source.dat]]]] $pattern
    } -result {}
    # A short sweep reaching 30 GHz is enough for the source file, which is
    # read at 28 GHz only.
    if {$name eq "short-sweep"} continue
    test noise-bad-$name-source "noise.tcl fails on $file as noise_source.dat" -body {
        # column renamed to onoise_spectrum
        set dir [mt::folder nz_bad [list noise_high.dat [mt::case nz_flat_3db.dat]]]
        set chan [open [mt::case $file]]; set text [read $chan]; close $chan
        set chan [open [file join $dir noise_source.dat] w]
        puts -nonewline $chan [string map {inoise_spectrum onoise_spectrum} $text]
        close $chan
        mt::fails [mt::run noise.tcl $dir] $pattern
    } -result {}
}

test noise-missing-high {noise.tcl fails without noise_high.dat} -body {
    mt::fails [mt::run noise.tcl [mt::folder nz_missing [list \
        noise_source.dat [mt::case nz_hand_source.dat]]]] {noise_high.dat: no such file}
} -result {}

test noise-missing-source {noise.tcl fails without noise_source.dat} -body {
    mt::fails [mt::run noise.tcl [mt::folder nz_missing [list \
        noise_high.dat [mt::case nz_flat_3db.dat]]]] {noise_source.dat: no such file}
} -result {}

test noise-wrong-column {noise.tcl fails when noise_high.dat has no inoise_spectrum} -body {
    mt::fails [mt::run noise.tcl [mt::folder nz_col [list noise_high.dat [mt::case nz_hand_source.dat] \
        noise_source.dat [mt::case nz_hand_source.dat]]]] {no column inoise_spectrum}
} -result {}

foreach {name args pattern} {
    rs-text     {-rs abc}  {positive number}
    rs-negative {-rs -5}   {positive number}
    rs-alone    {-rs}      {usage}
    unknown     {-r 50}    {unknown option -r}
} {
    test noise-option-$name "noise.tcl refuses $args" -body {
        mt::fails [mt::run noise.tcl [mt::folder nz_opt [list noise_high.dat [mt::case nz_flat_3db.dat] \
            noise_source.dat [mt::case nz_hand_source.dat]]] {*}$args] $pattern
    } -result {}
}

# =============================================================================
# meas/transient.tcl
# =============================================================================

# generated transient.dat
proc mt::tone {name args} {
    set dir [folder tr_$name {}]
    exec tclsh [case make_tone.tcl] [file join $dir transient.dat] {*}$args
    return $dir
}

# gain into the 50 ohm load
proc mt::gain {a asrc} { expr {20*log10(2.0*$a/$asrc)} }

# figures a run must leave out
proc mt::absent {figs names} {
    set bad {}
    foreach name $names {
        if {[dict exists $figs $name]} { lappend bad "$name = [dict get $figs $name], expected none" }
    }
    join $bad "; "
}

# The generator's default record steps expect at 4 and 10 ns and ends at
# 16 ns. The input is 0.02, 0.05 and 0.02, and the final windows read 0.3
# (first high), 0.1 (low) and 0.32 (high) at the output. The range starts
# low and changes 0.75, 1.25 and 1.5 ns after each interval's start, with
# instant gain steps.

# Residual case. A 2 f0 tone of 0.01 is added in the low interval, where the
# tone is 0.1, so residual_low_dbc is -20 dBc. Linear resampling trims a
# tone by about (w h)^2/12, and the mean step of 0.2 ps keeps the 56 GHz
# tone within 0.01 dB.
set mt::tone_resid {-a2 0.01 -h 0.2e-12 -pout 1.1 -psrc 0.3}

# Settling case. The fall settles with a time constant of 0.3 ns from 0.3 to
# 0.1 and the rise with 0.5 ns from 0.1 to 0.32. The falling and rising
# edges at 4.5 and 11 ns fall on whole cycles of 28 GHz, and the record
# ends at 19 ns. The output phase is 0, which centres every cycle fit on a
# crest, where a sloping envelope adds nothing to the fitted amplitude.
set mt::tone_settle {-steps {4e-9 10.5e-9} -tend 19e-9 -edges {1e-9 4.5e-9 11e-9}
                     -taus {0 0.3e-9 0.5e-9} -h 0.3e-12}

# settling by hand (ns)
proc mt::settle_rise {tau al ah tol} {
    expr {$tau*log(($ah - $al)/($ah*(1 - 10**(-$tol/20.0))))*1e9}
}
proc mt::settle_fall {tau ah1 al tol} {
    expr {$tau*log(($ah1 - $al)/($al*(10**($tol/20.0) - 1)))*1e9}
}

test transient-names {transient.tcl prints exactly its figures} -body {
    set mt::dir_resid [mt::tone resid {*}$mt::tone_resid]
    dict keys [mt::figures [mt::run transient.tcl $mt::dir_resid]]
} -result {loop_errors intervals range_runts decision_1_ns decision_2_ns decision_3_ns gain_high_db gain_first_high_db gain_low_db settle_ns settle_low_ns residual_low_dbc residual_high_dbc hd2_low_dbc hd3_low_dbc spur_low_dbc hd2_high_dbc hd3_high_dbc spur_high_dbc}

test transient-residual {gains 29.54, 12.04, 30.10 dB; a -20 dBc second tone while low} -body {
    mt::check [mt::figures [mt::run transient.tcl $mt::dir_resid]] [list \
        gain_high_db db [mt::gain 0.32 0.02] gain_first_high_db db [mt::gain 0.3 0.02] \
        gain_low_db db [mt::gain 0.1 0.05] \
        settle_ns exact 0 settle_low_ns exact 0 \
        residual_low_dbc db -20.0 residual_high_dbc below -60]
} -result {}

# The range's midpoint crossings lie on linear 20 ps edges, so each decision
# must come out within one sample (0.25 ps) of its hand value.
test transient-decisions {three decisions at 0.75, 1.25 and 1.5 ns, no error} -body {
    mt::check [mt::figures [mt::run transient.tcl $mt::dir_resid]] [list \
        loop_errors exact 0 intervals exact 3 range_runts exact 0 \
        decision_1_ns sample 0.75 decision_2_ns sample 1.25 decision_3_ns sample 1.5]
} -result {}

test transient-settle {exponential settling, tau 0.5 ns up and 0.3 ns down, tol 0.2 dB} -body {
    set mt::dir_settle [mt::tone settle {*}$mt::tone_settle]
    mt::check [mt::figures [mt::run transient.tcl $mt::dir_settle]] [list \
        loop_errors exact 0 decision_2_ns sample 0.5 decision_3_ns sample 0.5 \
        gain_high_db db [mt::gain 0.32 0.02] gain_first_high_db db [mt::gain 0.3 0.02] \
        gain_low_db db [mt::gain 0.1 0.05] \
        settle_ns rel [mt::settle_rise 0.5e-9 0.1 0.32 0.2] \
        settle_low_ns rel [mt::settle_fall 0.3e-9 0.3 0.1 0.2] \
        residual_low_dbc below -60 residual_high_dbc below -60]
} -result {}

test transient-settle-tol {-tol 0.5 and -window 1e-9 on the settling case} -body {
    mt::check [mt::figures [mt::run transient.tcl $mt::dir_settle -tol 0.5 -window 1e-9]] [list \
        gain_high_db db [mt::gain 0.32 0.02] gain_low_db db [mt::gain 0.1 0.05] \
        settle_ns rel [mt::settle_rise 0.5e-9 0.1 0.32 0.5] \
        settle_low_ns rel [mt::settle_fall 0.3e-9 0.3 0.1 0.5]]
} -result {}

# The settling case at an output phase of 0.7 rad, where plain one-cycle
# fits once read both settling times about 4 ps short, because a
# tone whose amplitude slopes biases such a fit by up to (da/dt) T/(4 pi)
# with a sign that follows the phase. The second case moves the phase to
# 2.2 rad, where the bias had the other sign.
foreach phase {0.7 2.2} {
    test transient-settle-phase-$phase "the settling case at output phase $phase rad" -body {
        set dir [mt::tone settle_phase {*}$mt::tone_settle -pout $phase]
        mt::check [mt::figures [mt::run transient.tcl $dir]] [list \
            settle_ns rel [mt::settle_rise 0.5e-9 0.1 0.32 0.2] \
            settle_low_ns rel [mt::settle_fall 0.3e-9 0.3 0.1 0.2]]
    } -result {}
}

# -----------------------------------------------------------------------------
# Harmonics and spurs
# -----------------------------------------------------------------------------
# The harmonic amplitudes are given absolutely, against tones of 0.1 (low) and
# 0.32 (final high), and the spur frequencies fit whole cycles into windows
# of 1 and 2 ns. The second case moves the spur and the strong harmonics from
# the low window to the high one.

proc mt::dbc {a tone} { expr {20*log10($a/$tone)} }

set mt::tone_harm_low  {-a2 0.045 -a3 0.012 -a4 0.004 -spurlow 0.001 -fspur 3e9
                        -b2 0.016 -b3 0.0064 -b4 0.0032}
set mt::tone_harm_high {-a2 0.01 -a3 0.002 -b2 0.1 -b3 0.03 -b4 0.01
                        -spurhigh 0.0032 -fspur 41e9}
set mt::strong         {-a2 0.045 -a3 0.012 -a4 0.004 -b2 0.1 -b3 0.03 -b4 0.01}

proc mt::expect_harm_low {} {
    list hd2_low_dbc db [dbc 0.045 0.1] hd3_low_dbc db [dbc 0.012 0.1] \
        spur_low_dbc db -40.0 \
        hd2_high_dbc db [dbc 0.016 0.32] hd3_high_dbc db [dbc 0.0064 0.32] \
        spur_high_dbc below -60
}

test transient-harmonics-low {-7 dBc second harmonic and a -40 dBc spur at 3 GHz while low} -body {
    set mt::dir_harm [mt::tone harm_low {*}$mt::tone_harm_low]
    mt::check [mt::figures [mt::run transient.tcl $mt::dir_harm]] [concat [list \
        gain_high_db db [mt::gain 0.32 0.02] gain_low_db db [mt::gain 0.1 0.05] \
        settle_ns exact 0 settle_low_ns exact 0] [mt::expect_harm_low]]
} -result {}

test transient-harmonics-window {the same case in 1 ns windows} -body {
    mt::check [mt::figures [mt::run transient.tcl $mt::dir_harm -window 1e-9]] [mt::expect_harm_low]
} -result {}

test transient-harmonics-high {-10 dBc second harmonic and a -40 dBc spur at 41 GHz in the final high range} -body {
    set dir [mt::tone harm_high {*}$mt::tone_harm_high]
    mt::check [mt::figures [mt::run transient.tcl $dir]] [list \
        hd2_low_dbc db -20.0 hd3_low_dbc db [mt::dbc 0.002 0.1] spur_low_dbc below -60 \
        hd2_high_dbc db [mt::dbc 0.1 0.32] hd3_high_dbc db [mt::dbc 0.03 0.32] \
        spur_high_dbc db -40.0]
} -result {}

# The bench steps at most 1 ps. Strong harmonics on such grids must leave the
# spur figures far below the -40 dBc that marks an oscillation.
foreach {name grid} {
    uniform  {-h 1e-12 -spread 0}
    uneven   {-h 0.6667e-12}
} {
    test transient-harmonics-grid-$name "strong harmonics on a $name grid of at most 1 ps: no spur" -body {
        set dir [mt::tone grid_$name {*}$mt::strong {*}$grid]
        mt::check [mt::figures [mt::run transient.tcl $dir]] [list \
            hd2_low_dbc db [mt::dbc 0.045 0.1] hd3_low_dbc db [mt::dbc 0.012 0.1] \
            hd2_high_dbc db [mt::dbc 0.1 0.32] hd3_high_dbc db [mt::dbc 0.03 0.32] \
            spur_low_dbc below -60 spur_high_dbc below -60]
    } -result {}
}

test transient-not-settled {fails when v(out) is still moving at the end (tau 5 ns)} -body {
    set dir [mt::tone slow -taus {0 0 5e-9} -h 1e-12]
    mt::fails [mt::run transient.tcl $dir] {still outside}
} -result {}

# -----------------------------------------------------------------------------
# Loop errors
# -----------------------------------------------------------------------------
# A short record: expect steps at 3 and 6 ns, the record ends at 9 ns, and
# the windows are 1 ns long. The good loop changes the range at 0.5, 3.75
# and 7 ns. With the range held low through the third interval the final
# window reads the low range's gain there, 20 dB.

set mt::loop {-steps {3e-9 6e-9} -tend 9e-9 -h 1e-12}

proc mt::loop_case {name args} {
    set dir [tone loop_$name {*}$mt::loop {*}$args]
    figures [run transient.tcl $dir -window 1e-9]
}

test transient-loop-good {the short record: three decisions, no error} -body {
    set figs [mt::loop_case good -edges {0.5e-9 3.75e-9 7e-9}]
    mt::check $figs [list loop_errors exact 0 range_runts exact 0 \
        decision_1_ns sample 0.5 decision_2_ns sample 0.75 decision_3_ns sample 1.0 \
        gain_high_db db [mt::gain 0.32 0.02] gain_low_db db [mt::gain 0.1 0.05]]
} -result {}

test transient-loop-missing-last {the range stays low through the third interval: one error, no third decision} -body {
    set figs [mt::loop_case missing_last -edges {0.5e-9 3.75e-9}]
    list [mt::check $figs [list loop_errors exact 1 \
            decision_1_ns sample 0.5 decision_2_ns sample 0.75 \
            gain_high_db db 20.0 gain_first_high_db db [mt::gain 0.3 0.02]]] \
        [mt::absent $figs {decision_3_ns settle_ns}]
} -result {{} {}}

test transient-loop-missing-first {the range stays low through the first interval: one error, no first decision} -body {
    set figs [mt::loop_case missing_first -edges {7e-9}]
    list [mt::check $figs [list loop_errors exact 1 decision_3_ns sample 1.0 \
            gain_first_high_db db 20.0 gain_high_db db [mt::gain 0.32 0.02]]] \
        [mt::absent $figs {decision_1_ns decision_2_ns settle_low_ns}]
} -result {{} {}}

test transient-loop-toggle {a toggle back and forth after the second decision is one error} -body {
    set figs [mt::loop_case toggle -edges {0.5e-9 3.75e-9 4.25e-9 4.5e-9 7e-9}]
    mt::check $figs [list loop_errors exact 1 range_runts exact 0 \
        decision_2_ns sample 0.75 decision_3_ns sample 1.0]
} -result {}

test transient-loop-toggle-twice {two toggles in one interval are two errors} -body {
    set figs [mt::loop_case toggle_twice -edges {0.5e-9 3.75e-9 4.0e-9 4.25e-9 4.5e-9 4.75e-9 7e-9}]
    mt::check $figs [list loop_errors exact 2 decision_2_ns sample 0.75]
} -result {}

test transient-loop-reversal {the range goes low and back high in the second interval: one error} -body {
    set figs [mt::loop_case reversal -edges {0.5e-9 3.75e-9 4.5e-9}]
    list [mt::check $figs [list loop_errors exact 1 decision_2_ns sample 0.75 \
            gain_low_db db [mt::gain 0.3 0.05]]] \
        [mt::absent $figs {decision_3_ns settle_low_ns settle_ns}]
} -result {{} {}}

test transient-loop-swapped-range {the range starts high and ends opposite to expect in every interval} -body {
    set figs [mt::loop_case swapped_range -range0 1 -edges {0.5e-9 3.75e-9 7e-9}]
    list [mt::check $figs [list loop_errors exact 3 \
            gain_first_high_db db 20.0 gain_low_db db [mt::gain 0.3 0.05] gain_high_db db 20.0]] \
        [mt::absent $figs {decision_1_ns decision_2_ns decision_3_ns settle_ns settle_low_ns}]
} -result {{} {}}

test transient-loop-swapped-expect {expect inverted against a good range: every interval ends wrong} -body {
    set figs [mt::loop_case swapped_expect -expect {0 1 0} -edges {0.5e-9 3.75e-9 7e-9}]
    mt::check $figs [list loop_errors exact 3]
} -result {}

test transient-loop-runts {runts past the near level only, one rising and one falling: no error} -body {
    set figs [mt::loop_case runts -edges {0.5e-9 3.75e-9 7e-9} \
        -runts {4.5e-9 0.5 0.2e-9 7.5e-9 -0.5 0.2e-9}]
    mt::check $figs [list loop_errors exact 0 range_runts exact 2 \
        decision_2_ns sample 0.75 decision_3_ns sample 1.0]
} -result {}

test transient-loop-runt-full {a runt past both levels after the second decision is one error} -body {
    set figs [mt::loop_case runt_full -edges {0.5e-9 3.75e-9 7e-9} -runts {4.5e-9 0.9 0.2e-9}]
    mt::check $figs [list loop_errors exact 1 range_runts exact 0 decision_2_ns sample 0.75]
} -result {}

test transient-loop-ends-between {the range sags to 0.5 at the record's end: one error} -body {
    set figs [mt::loop_case ends_between -edges {0.5e-9 3.75e-9 7e-9} -runts {8.99e-9 -0.5 1e-9}]
    mt::check $figs [list loop_errors exact 1 range_runts exact 0]
} -result {}

# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

foreach {name gen args pattern} {
    late-decision {-steps {3e-9 6e-9} -tend 9e-9 -edges {0.5e-9 3.75e-9 8.5e-9} -h 1e-12}
                  {-window 1e-9}    {range changes at 8.500 ns, inside the final window of interval 3 \(high\)}
    range-between {-range0 0.5 -h 1e-12}  {}   {range starts at 0.5, between the levels 0.3 and 0.7}
    no-step       {-steps {} -expect {1} -h 1e-12}  {}   {expect never changes}
    no-expect     {-drop expect -h 1e-12}  {}  {no column expect}
    no-range      {-drop range -h 1e-12}   {}  {no column range}
    long-window   {-h 1e-12}             {-window 5e-9}   {interval 1 \(first_high\) lasts 4.000 ns, shorter than the window}
    few-cycles    {-h 1e-12}             {-window 1e-10}  {holds 2 cycle\(s\).* at least 4}
    bad-option    {-h 1e-12}             {-tol x}         {positive number}
    coarse-grid   {-h 4e-12}             {}               {too coarse for 1.12e\+11 Hz}
} {
    test transient-fails-$name "transient.tcl fails: $name" -body {
        mt::fails [mt::run transient.tcl [mt::tone $name {*}$gen] {*}$args] $pattern
    } -result {}
}

foreach {name file pattern} {
    empty        tr_empty.dat        {empty file}
    header-only  tr_header_only.dat  {header only}
    nonnumeric   tr_nonnumeric.dat   {"1\.0e\+0O" is not a number}
    short-row    tr_short_row.dat    {4 fields, the header has 5}
} {
    test transient-bad-$name "transient.tcl fails on $file" -body {
        mt::fails [mt::run transient.tcl [mt::folder tr_bad [list transient.dat [mt::case $file]]]] $pattern
    } -result {}
}

test transient-missing {transient.tcl fails without transient.dat} -body {
    mt::fails [mt::run transient.tcl [mt::folder tr_missing {}]] {transient.dat: no such file}
} -result {}

# =============================================================================
# Cleanup
# =============================================================================

file delete -force $mt::tmp
cleanupTests
