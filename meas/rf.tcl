# =============================================================================
# rf.tcl   Shared procedures of the measurement scripts
# =============================================================================

namespace eval rf {
    variable k_boltzmann 1.380649e-23   ;# J/K
    variable T0          290.0          ;# K
    variable reltol      1e-6           ;# band edges
    variable figures     {}             ;# name value ...
}

# =============================================================================
# Errors, figures and the main wrapper
# =============================================================================

proc rf::fail {args} {
    return -code error -errorcode {RF MEAS} [join $args " "]
}

# Tcl takes nan and inf as doubles
proc rf::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}
}

proc rf::figure {name value} {
    variable figures
    if {![finite $value]} {
        fail "figure $name is not a finite number ($value)"
    }
    lappend figures $name $value
}

proc rf::print_figures {} {
    variable figures
    foreach {name value} $figures {
        puts [format "%s = %.10g" $name $value]
    }
}

# Figures are held back until the whole body has run, so a script that fails
# part way prints nothing on stdout and one line on stderr.
proc rf::run {tag body} {
    if {[catch {uplevel #0 $body} msg]} {
        regsub -all {\s*\n\s*} $msg " " msg
        puts stderr "$tag: $msg"
        exit 1
    }
    print_figures
    exit 0
}

proc rf::options {argv defaults} {
    set opts $defaults
    if {[llength $argv] % 2} {
        fail "usage: options are [join [dict keys $defaults] {, }], each with a value"
    }
    foreach {name value} $argv {
        if {![dict exists $defaults $name]} {
            fail "unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        if {![string is double -strict $value] || !($value > 0)
                || $value == Inf} {
            fail "option $name needs a positive number, not \"$value\""
        }
        dict set opts $name [expr {double($value)}]
    }
    return $opts
}

# The run folder under signoff, or fallback when a bench runs by hand
proc rf::work_folder {fallback} {
    global env
    set dir $fallback
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set dir $env(SIGNOFF_DIR)
    }
    file mkdir $dir
    file normalize $dir
}

proc rf::datafile {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

# =============================================================================
# ngspice wrdata tables
# =============================================================================
# A complex vector's name appears twice in the header, real part first. The
# table is a dict with keys path, names, cols (one list a header field) and
# rows.

proc rf::slurp {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {
        set chan [open $path r]
        set text [read $chan]
        close $chan
    } msg]} {
        fail "$path: cannot read ($msg)"
    }
    return $text
}

proc rf::read_table {path} {
    set text [slurp $path]
    set lines [split [string trimright $text] \n]
    if {[string trim [lindex $lines 0]] eq ""} {
        fail "$path: empty file"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]
                || [regexp {^[-+]?[0-9.]} $name]} {
            fail "$path: first line holds numbers, not vector names"
        }
    }
    set ncol [llength $names]

    # Letters other than e are refused before scan, because scan would take
    # inf, nan and hexadecimal as numbers. The %n count must reach the end of
    # the line, so a trailing field that scan cannot read is caught too.
    set format "[string repeat {%g } $ncol]%n"
    set rows {}
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set line [string trimright $line]
        set values [scan $line $format]
        if {[regexp {[^-+.0-9eE \t]} $line] || [llength $line] != $ncol
                || [lindex $values end] != [string length $line]} {
            bad_row $path $lineno $line $ncol
        }
        lappend rows [lrange $values 0 end-1]
    }
    if {[llength $rows] == 0} {
        fail "$path: header only, no data rows"
    }

    # rows to columns
    set cols {}
    for {set i 0} {$i < $ncol} {incr i} {
        lappend cols [lmap row $rows {lindex $row $i}]
    }
    foreach col $cols {
        foreach x $col {
            if {abs($x) == Inf} { fail "$path: a value overflows" }
        }
    }
    set rows [llength $rows]
    return [dict create path $path names $names cols $cols rows $rows]
}

proc rf::bad_row {path lineno line ncol} {
    set fields [regexp -all -inline {\S+} $line]
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    foreach field $fields {
        if {![regexp $number $field]} {
            fail "$path line $lineno: \"$field\" is not a number"
        }
    }
    fail "$path line $lineno: [llength $fields] fields, the header has $ncol"
}

# ngspice vector names are not case-sensitive
proc rf::positions {tbl name} {
    return [lsearch -all -exact -nocase [dict get $tbl names] $name]
}

proc rf::column {tbl name} {
    set at [positions $tbl $name]
    switch [llength $at] {
        1 { return [lindex [dict get $tbl cols] [lindex $at 0]] }
        0 { fail "[dict get $tbl path]: no column $name" }
        default {
            fail "[dict get $tbl path]: $name has [llength $at] columns, a real vector has one"
        }
    }
}

# complex column as a list of {re im}
proc rf::ccolumn {tbl name} {
    set at [positions $tbl $name]
    if {[llength $at] == 0} {
        fail "[dict get $tbl path]: no column $name"
    }
    if {[llength $at] != 2} {
        fail "[dict get $tbl path]: $name has [llength $at] column(s), a complex vector has two"
    }
    lassign $at ire iim
    set z {}
    foreach re [lindex [dict get $tbl cols] $ire] im [lindex [dict get $tbl cols] $iim] {
        lappend z [list $re $im]
    }
    return $z
}

proc rf::require_rows {xs n what} {
    if {[llength $xs] < $n} {
        fail "$what: [llength $xs] point(s), at least $n needed"
    }
}

proc rf::require_increasing {xs what} {
    set prev -Inf
    set i 0
    foreach x $xs {
        if {!($x > $prev)} {
            fail "$what does not rise strictly (point [expr {$i + 1}]: $x after $prev)"
        }
        set prev $x
        incr i
    }
}

# ngspice can take steps shorter than the printed digits resolve, which leaves
# two rows with the same time. The later row is dropped from xs and from every
# list in args, and the result is {xs ys ...}.
proc rf::drop_repeats {xs args} {
    set keep {}
    set prev -Inf
    set i 0
    foreach x $xs {
        if {$x < $prev} {
            fail "the scale falls (point [expr {$i + 1}]: $x after $prev)"
        }
        if {$x > $prev} { lappend keep $i }
        set prev $x
        incr i
    }
    set out {}
    foreach list [linsert $args 0 $xs] {
        lappend out [lmap i $keep {lindex $list $i}]
    }
    return $out
}

# =============================================================================
# Complex arithmetic on {re im}
# =============================================================================

proc rf::cadd {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}
proc rf::csub {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}
proc rf::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc rf::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {!($d > 0)} { fail "division by a zero phasor" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc rf::cabs2 {z} { lassign $z re im; expr {$re*$re + $im*$im} }
proc rf::cabs  {z} { lassign $z re im; expr {hypot($re, $im)} }

# =============================================================================
# Decibels
# =============================================================================
# An exact zero, such as the match of an ideal simulated network, is reported
# at -400 dB (a ratio of 1e-20) instead of -inf, which a figure line cannot
# carry. The floor is far below every limit.

proc rf::db20 {magnitude} {
    expr {20.0*log10(max(abs($magnitude), 1e-20))}
}
proc rf::db10 {power_ratio} {
    if {$power_ratio < 0} { fail "power ratio $power_ratio is negative" }
    expr {10.0*log10(max($power_ratio, 1e-40))}
}

# =============================================================================
# Interpolation and bands
# =============================================================================

proc rf::covers {xs x} {
    variable reltol
    set slack [expr {$reltol*abs($x)}]
    expr {$x >= [lindex $xs 0] - $slack && $x <= [lindex $xs end] + $slack}
}

# index i with xs(i) <= x <= xs(i+1)
proc rf::bracket {xs x} {
    set lo 0
    set hi [expr {[llength $xs] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi)/2}]
        if {[lindex $xs $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

proc rf::interp {xs ys x what} {
    if {[llength $xs] < 2} {
        fail "$what: at least 2 points needed to interpolate"
    }
    if {![covers $xs $x]} {
        fail "$what: [format %g $x] lies outside the data ([format %g [lindex $xs 0]] to [format %g [lindex $xs end]])"
    }
    if {$x <= [lindex $xs 0]}   { return [lindex $ys 0] }
    if {$x >= [lindex $xs end]} { return [lindex $ys end] }
    set i [bracket $xs $x]
    set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]; set y1 [lindex $ys $i+1]
    expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}
}

# indices of the points in the band, edges included
proc rf::band {xs lo hi what} {
    variable reltol
    if {![covers $xs $lo] || ![covers $xs $hi]} {
        fail "$what: the data ([format %g [lindex $xs 0]] to [format %g [lindex $xs end]]) do not cover [format %g $lo] to [format %g $hi]"
    }
    set xlo [expr {$lo*(1.0 - $reltol)}]
    set xhi [expr {$hi*(1.0 + $reltol)}]
    set idx {}
    set i 0
    foreach x $xs {
        if {$x >= $xlo && $x <= $xhi} { lappend idx $i }
        incr i
    }
    if {[llength $idx] < 2} {
        fail "$what: [llength $idx] point(s) in [format %g $lo] to [format %g $hi], at least 2 needed"
    }
    return $idx
}

# worst value and where it lies; the first on a tie
proc rf::band_min {xs ys idx} {
    set best Inf; set at {}
    foreach i $idx {
        set y [lindex $ys $i]
        if {$y < $best} { set best $y; set at [lindex $xs $i] }
    }
    list $best $at
}
proc rf::band_max {xs ys idx} {
    set best -Inf; set at {}
    foreach i $idx {
        set y [lindex $ys $i]
        if {$y > $best} { set best $y; set at [lindex $xs $i] }
    }
    list $best $at
}

# =============================================================================
# Rollett stability factor
# =============================================================================
# At a unilateral point (S12 S21 = 0) k is unbounded. It is taken as 1e9 with
# the sign of the numerator, so the least k over a band is the least finite k
# whenever there is one.

namespace eval rf { variable k_unbounded 1e9 }

proc rf::rollett {s11 s21 s12 s22} {
    variable k_unbounded
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set num [expr {1.0 - [cabs2 $s11] - [cabs2 $s22] + [cabs2 $delta]}]
    set den [expr {2.0*[cabs [cmul $s12 $s21]]}]
    if {$den == 0.0} {
        set k [expr {$num < 0 ? -$k_unbounded : $k_unbounded}]
    } else {
        set k [expr {$num/$den}]
    }
    list $k [cabs $delta]
}

# =============================================================================
# 3 dB bandwidth
# =============================================================================
# The region around xc stays at or above 3 dB below the greatest gain of the
# whole sweep, and its edges are interpolated in dB. A region that runs off
# either end of the sweep is an error, because its width would be cut short.

proc rf::bw3db {xs gdb xc what} {
    set peak [tcl::mathfunc::max {*}$gdb]
    set floor [expr {$peak - 3.0}]
    if {[interp $xs $gdb $xc $what] < $floor} {
        return 0.0
    }
    set n [llength $xs]

    # grid points on either side of xc
    set i0 [bracket $xs $xc]
    set i1 [expr {[lindex $xs $i0] >= $xc ? $i0 : $i0 + 1}]
    if {$i1 >= $n} { set i1 [expr {$n - 1}] }

    # lower edge
    set j $i0
    while {$j >= 0 && [lindex $gdb $j] >= $floor} { incr j -1 }
    if {$j < 0} {
        fail "$what: the 3 dB region reaches the low end of the data"
    }
    set lower [edge $xs $gdb $j [expr {$j + 1}] $floor]

    # upper edge
    set j $i1
    while {$j < $n && [lindex $gdb $j] >= $floor} { incr j }
    if {$j >= $n} {
        fail "$what: the 3 dB region reaches the high end of the data"
    }
    set upper [edge $xs $gdb $j [expr {$j - 1}] $floor]
    expr {$upper - $lower}
}

proc rf::edge {xs ys out in level} {
    set xo [lindex $xs $out]; set yo [lindex $ys $out]
    set xi [lindex $xs $in];  set yi [lindex $ys $in]
    expr {$xo + ($xi - $xo)*($level - $yo)/($yi - $yo)}
}

# =============================================================================
# Level crossings
# =============================================================================
# A sample exactly at the level counts as below it.

proc rf::crossings {ts vs level} {
    set out {}
    set t0 [lindex $ts 0]
    set v0 [lindex $vs 0]
    set above [expr {$v0 > $level}]
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        set now [expr {$v > $level}]
        if {$now != $above} {
            set tc [expr {$t0 + ($t - $t0)*($level - $v0)/($v - $v0)}]
            lappend out [list $tc [expr {$now ? "rising" : "falling"}]]
            set above $now
        }
        set t0 $t; set v0 $v
    }
    return $out
}

# Changes of a logic level between the levels lo and hi. A change is taken
# where the signal passes the far level (hi rising, lo falling) and is timed
# at its last crossing of the midpoint before that. An excursion past the near
# level that turns back before the far one is a runt, listed by its first
# sample past the near level and never taken as a change. The signal must
# start outside the band, because its first state would otherwise be a guess.
# Returns a dict: start (0 or 1), changes ({time rising|falling} ...), runts.
proc rf::changes {ts vs lo hi what} {
    set mid [expr {0.5*($lo + $hi)}]
    set t0 [lindex $ts 0]
    set v0 [lindex $vs 0]
    if {$v0 > $lo && $v0 <= $hi} {
        fail "$what starts at [format %g $v0], between the levels $lo and $hi"
    }
    set state [expr {$v0 > $hi}]
    set start $state
    set changes {}
    set runts {}
    set tmid {}
    set out {}
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        set tc [expr {$v == $v0 ? $t : $t0 + ($t - $t0)*($mid - $v0)/($v - $v0)}]
        if {$state == 0} {
            if {$v0 <= $mid && $v > $mid} { set tmid $tc }
            if {$v > $hi} {
                lappend changes [list $tmid rising]
                set state 1
                set out {}
            } elseif {$v > $lo} {
                if {$out eq ""} { set out $t }
            } elseif {$out ne ""} {
                lappend runts $out
                set out {}
            }
        } else {
            if {$v0 > $mid && $v <= $mid} { set tmid $tc }
            if {$v <= $lo} {
                lappend changes [list $tmid falling]
                set state 0
                set out {}
            } elseif {$v <= $hi} {
                if {$out eq ""} { set out $t }
            } elseif {$out ne ""} {
                lappend runts $out
                set out {}
            }
        }
        set t0 $t; set v0 $v
    }
    dict create start $start changes $changes runts $runts
}

# =============================================================================
# Compression
# =============================================================================

proc rf::window_max {ts vs from to} {
    set top -Inf
    foreach t $ts v $vs {
        if {$t >= $from && $t <= $to} { set top [expr {max($top, $v)}] }
    }
    return $top
}

# Windows {from ncyc} of a stepped-tone record, one a whole dwell: the last
# window seconds of whole cycles of f0, ending guard before the dwell's end.
# The last dwell may end a rounding error past the last sample, so its
# window is held inside the record.
proc rf::dwell_windows {time f0 dwell window min_levels what {guard 0.0}} {
    set start [lindex $time 0]
    set stop  [lindex $time end]
    set count [expr {int(floor(($stop - $start)/$dwell + 1e-4))}]
    if {$count < $min_levels} {
        fail "$what: the record holds $count whole dwell(s) of [format %g $dwell] s, at least $min_levels needed"
    }
    set ncyc [expr {int(floor($window*$f0 + 1e-9))}]
    set windows {}
    for {set k 0} {$k < $count} {incr k} {
        set end [expr {min($start + ($k + 1)*$dwell, $stop) - $guard}]
        lappend windows [list [expr {$end - $ncyc/$f0}] $ncyc]
    }
    return $windows
}

# Returns {x bound k frac} for levels xs (rising) with gains in dB. Expansion
# is allowed, so the point is the first level k at or below the first gain
# less drop, a share frac of the way from level k - 1. When no level gets
# there, the last level's x is a lower bound.
proc rf::compression_point {xs gains drop} {
    set target [expr {[lindex $gains 0] - $drop}]
    for {set k 1} {$k < [llength $gains]} {incr k} {
        set g1 [lindex $gains $k]
        if {$g1 <= $target} {
            set g0 [lindex $gains $k-1]
            set x0 [lindex $xs $k-1]
            set x1 [lindex $xs $k]
            set frac [expr {($target - $g0)/($g1 - $g0)}]
            return [list [expr {$x0 + ($x1 - $x0)*$frac}] 0 $k $frac]
        }
    }
    list [lindex $xs end] 1 [expr {[llength $xs] - 1}] 0.0
}

# value of a per-level list at a point from rf::compression_point
proc rf::between {values k frac} {
    if {$k == 0 || $frac == 0.0} { return [lindex $values $k] }
    set before [lindex $values $k-1]
    set after  [lindex $values $k]
    expr {$before + ($after - $before)*$frac}
}

# =============================================================================
# Tone fits
# =============================================================================

# y at t0 + (i + 1/2) dt, linear between samples
proc rf::resample {ts ys t0 dt n} {
    set tfirst [expr {$t0 + 0.5*$dt}]
    set tlast  [expr {$t0 + ($n - 0.5)*$dt}]
    if {$tfirst < [lindex $ts 0] || $tlast > [lindex $ts end]} {
        fail "resampling [format %g $tfirst] to [format %g $tlast] s outside the data"
    }
    set j [bracket $ts $tfirst]
    set last [expr {[llength $ts] - 2}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$t0 + ($i + 0.5)*$dt}]
        while {$j < $last && [lindex $ts $j+1] < $t} { incr j }
        set ta [lindex $ts $j]; set tb [lindex $ts $j+1]
        set ya [lindex $ys $j]; set yb [lindex $ys $j+1]
        lappend out [expr {$ya + ($yb - $ya)*($t - $ta)/($tb - $ta)}]
    }
    return $out
}

# A cos(w t) + B sin(w t) + C over whole cycles, resampled at ppc points a
# cycle. The dict holds A, B, C, amp and resid_rms.
proc rf::tone_fit {ts ys f0 tstart ncycles {ppc 64}} {
    if {$ppc < 32} { fail "tone fit needs at least 32 points a cycle" }
    set n  [expr {$ncycles*$ppc}]
    set dt [expr {1.0/($f0*$ppc)}]
    set y  [resample $ts $ys $tstart $dt $n]
    set w  [expr {2.0*acos(-1.0)*$f0}]
    set cc 0.0; set ss 0.0; set cs 0.0; set c1 0.0; set s1 0.0
    set yc 0.0; set ys_ 0.0; set y1 0.0
    set basis {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$tstart + ($i + 0.5)*$dt}]
        set c [expr {cos($w*$t)}]
        set s [expr {sin($w*$t)}]
        set v [lindex $y $i]
        lappend basis $c $s
        set cc [expr {$cc + $c*$c}]; set ss [expr {$ss + $s*$s}]
        set cs [expr {$cs + $c*$s}]
        set c1 [expr {$c1 + $c}];    set s1 [expr {$s1 + $s}]
        set yc [expr {$yc + $v*$c}]; set ys_ [expr {$ys_ + $v*$s}]
        set y1 [expr {$y1 + $v}]
    }

    # normal equations
    lassign [solve [list [list $cc $cs $c1] [list $cs $ss $s1] [list $c1 $s1 $n]] \
                 [list $yc $ys_ $y1]] A B C
    set sum2 0.0
    foreach v $y {c s} $basis {
        set e [expr {$v - ($A*$c + $B*$s + $C)}]
        set sum2 [expr {$sum2 + $e*$e}]
    }
    dict create A $A B $B C $C amp [expr {hypot($A, $B)}] \
        resid_rms [expr {sqrt($sum2/$n)}]
}

proc rf::solve {M r} {
    set n [llength $r]
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $M $i $c]) > abs([lindex $M $p $c])} { set p $i }
        }
        if {[lindex $M $p $c] == 0.0} { fail "singular fit" }
        if {$p != $c} {
            set row [lindex $M $p]; lset M $p [lindex $M $c]; lset M $c $row
            set v [lindex $r $p];   lset r $p [lindex $r $c];   lset r $c $v
        }
        for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
            set f [expr {[lindex $M $i $c]/[lindex $M $c $c]}]
            for {set j $c} {$j < $n} {incr j} {
                lset M $i $j [expr {[lindex $M $i $j] - $f*[lindex $M $c $j]}]
            }
            lset r $i [expr {[lindex $r $i] - $f*[lindex $r $c]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $r $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set s [expr {$s - [lindex $M $i $j]*[lindex $x $j]}]
        }
        lset x $i [expr {$s/[lindex $M $i $i]}]
    }
    return $x
}

# DC and the first nharm harmonics of f0 fitted jointly over whole cycles.
# The fit runs on the samples themselves, weighted by the trapezoidal rule,
# because linear resampling of a 1 ps grid leaves an error near -50 dBc of a
# strong tone that would hide a small spur. The dict holds dc, amp (the
# amplitudes at f0 .. nharm f0) and resid_rms.
proc rf::harmonic_fit {ts ys f0 tstart ncycles nharm} {
    set tend [expr {$tstart + $ncycles/$f0}]
    if {$tstart < [lindex $ts 0] || $tend > [lindex $ts end]} {
        fail "harmonic fit [format %g $tstart] to [format %g $tend] s outside the data"
    }

    # samples in the window, its ends interpolated
    set tw [list $tstart]
    set yw [list [interp $ts $ys $tstart "harmonic fit"]]
    set last [bracket $ts $tend]
    for {set i [expr {[bracket $ts $tstart] + 1}]} {$i <= $last} {incr i} {
        set t [lindex $ts $i]
        if {$t > $tstart && $t < $tend} {
            lappend tw $t
            lappend yw [lindex $ys $i]
        }
    }
    lappend tw $tend
    lappend yw [interp $ts $ys $tend "harmonic fit"]

    # steps and trapezoidal weights
    set steps {}
    foreach ta [lrange $tw 0 end-1] tb [lrange $tw 1 end] {
        lappend steps [expr {$tb - $ta}]
    }
    set longest [tcl::mathfunc::max {*}$steps]
    if {$longest >= 0.5/($nharm*$f0)} {
        fail "time step [format %g $longest] s is too coarse for [format %g [expr {$nharm*$f0}]] Hz"
    }
    set span [expr {$tend - $tstart}]
    set weights [list [expr {0.5*[lindex $steps 0]/$span}]]
    foreach a [lrange $steps 0 end-1] b [lrange $steps 1 end] {
        lappend weights [expr {0.5*($a + $b)/$span}]
    }
    lappend weights [expr {0.5*[lindex $steps end]/$span}]

    # basis: 1, cos and sin of each harmonic
    set w [expr {2.0*acos(-1.0)*$f0}]
    set basis [list [lrepeat [llength $tw] 1.0]]
    for {set k 1} {$k <= $nharm} {incr k} {
        lappend basis [lmap t $tw {expr {cos($k*$w*($t - $tstart))}}]
        lappend basis [lmap t $tw {expr {sin($k*$w*($t - $tstart))}}]
    }

    # normal equations
    set m [llength $basis]
    set G [lrepeat $m [lrepeat $m 0.0]]
    set r {}
    for {set a 0} {$a < $m} {incr a} {
        set pa [lindex $basis $a]
        for {set b $a} {$b < $m} {incr b} {
            set s 0.0
            foreach p $pa q [lindex $basis $b] weight $weights {
                set s [expr {$s + $weight*$p*$q}]
            }
            lset G $a $b $s
            lset G $b $a $s
        }
        set s 0.0
        foreach p $pa y $yw weight $weights {
            set s [expr {$s + $weight*$p*$y}]
        }
        lappend r $s
    }
    set x [solve $G $r]

    # residual
    set fit [lrepeat [llength $tw] 0.0]
    foreach coef $x phi $basis {
        set fit [lmap f $fit p $phi {expr {$f + $coef*$p}}]
    }
    set sum2 0.0
    foreach y $yw f $fit weight $weights {
        set sum2 [expr {$sum2 + $weight*($y - $f)**2}]
    }

    set amps {}
    foreach {c s} [lrange $x 1 end] { lappend amps [expr {hypot($c, $s)}] }
    dict create dc [lindex $x 0] amp $amps resid_rms [expr {sqrt($sum2)}]
}
