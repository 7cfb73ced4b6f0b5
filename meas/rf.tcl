# meas/rf.tcl -- shared procedures for the ka_driver measurement scripts
#
# Sourced by meas/sparam.tcl, meas/noise.tcl and meas/transient.tcl.  Every
# procedure raises a Tcl error with a one-line message when its input cannot
# give the figure asked for; rf::run turns that error into a message on stderr
# and a non-zero exit, so no script ever prints a figure it could not compute.
#
# Numbers are plain Tcl doubles; a complex number is a two-element list
# {re im}.  Frequencies and times are in the units of the data (Hz, s).

namespace eval rf {
    variable k_boltzmann 1.380649e-23   ;# J/K (SI, exact)
    variable T0          290.0          ;# K, noise-figure reference temperature
    variable reltol      1e-6           ;# relative tolerance on band edges
    variable figures     {}             ;# name value name value ... to print
}

# ---------------------------------------------------------------------------
# Errors, figures and the main wrapper
# ---------------------------------------------------------------------------

proc rf::fail {args} {
    return -code error -errorcode {RF MEAS} [join $args " "]
}

# rf::figure name value -- keep a figure to print once everything is computed
proc rf::figure {name value} {
    variable figures
    if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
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

# rf::run tag body -- evaluate body at global level; then print the figures,
# or on any error print "tag: message" on one line to stderr and exit 1.
proc rf::run {tag body} {
    if {[catch {uplevel #0 $body} msg]} {
        regsub -all {\s*\n\s*} $msg " " msg
        puts stderr "$tag: $msg"
        exit 1
    }
    print_figures
    exit 0
}

# rf::options argv defaults -- parse "-name value" pairs into a dict; every
# value must be a positive number and every name one of the defaults' keys.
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

# rf::datafile name -- $SIGNOFF_DIR/name
proc rf::datafile {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

# ---------------------------------------------------------------------------
# Reading an ngspice wrdata table
# ---------------------------------------------------------------------------
# Header: vector names; a complex vector's name appears twice (real part,
# then imaginary part).  Then one row per point, every field a number.
# Result: a dict with keys path, names (header fields), cols (one list of
# doubles per header field) and rows (number of data rows).

proc rf::read_table {path} {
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
    # Each row is read with scan, one %g a field, and must be used up by them
    # (%n counts the characters read); letters other than e are refused first,
    # so inf, nan and hexadecimal never pass as numbers.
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

# rf::bad_row -- fail with the reason a row could not be read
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

# Column positions of a header name, in order.
proc rf::positions {tbl name} {
    return [lsearch -all -exact [dict get $tbl names] $name]
}

# rf::column tbl name -- a real vector (its name appears exactly once)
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

# rf::ccolumn tbl name -- a complex vector as a list of {re im}; its name
# appears exactly twice, real part first.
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

# rf::require_rows xs n what -- at least n points
proc rf::require_rows {xs n what} {
    if {[llength $xs] < $n} {
        fail "$what: [llength $xs] point(s), at least $n needed"
    }
}

# rf::require_increasing xs what -- the scale rises strictly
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

# rf::drop_repeats xs args -- xs must not fall; where a point repeats the
# time of the one before (a step shorter than the printed digits resolve),
# drop it.  Returns {xs ys...} for xs and each list in args.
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

# ---------------------------------------------------------------------------
# Complex arithmetic on {re im}
# ---------------------------------------------------------------------------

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
# |z|^2 and |z|
proc rf::cabs2 {z} { lassign $z re im; expr {$re*$re + $im*$im} }
proc rf::cabs  {z} { lassign $z re im; expr {hypot($re, $im)} }

# ---------------------------------------------------------------------------
# Decibels
# ---------------------------------------------------------------------------
# An exact zero (an ideal match in a simulated network) has no finite level;
# it is reported at the floor of -400 dB (a ratio of 1e-20), far below any
# limit, rather than as -inf, which the "name = number" format cannot carry.

proc rf::db20 {magnitude} {
    expr {20.0*log10(max(abs($magnitude), 1e-20))}
}
proc rf::db10 {power_ratio} {
    if {$power_ratio < 0} { fail "power ratio $power_ratio is negative" }
    expr {10.0*log10(max($power_ratio, 1e-40))}
}

# ---------------------------------------------------------------------------
# Linear interpolation and bands
# ---------------------------------------------------------------------------

# rf::covers xs x -- x lies within the scale, with a relative tolerance
proc rf::covers {xs x} {
    variable reltol
    set slack [expr {$reltol*abs($x)}]
    expr {$x >= [lindex $xs 0] - $slack && $x <= [lindex $xs end] + $slack}
}

# rf::bracket xs x -- index i with xs(i) <= x <= xs(i+1) (xs rising, x
# inside); found by bisection.
proc rf::bracket {xs x} {
    set lo 0
    set hi [expr {[llength $xs] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi)/2}]
        if {[lindex $xs $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# rf::interp xs ys x what -- y(x) on the straight line between the two
# neighbouring points; x must lie within the scale (relative tolerance 1e-6).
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

# rf::band xs lo hi what -- indices of the points with lo <= x <= hi
# (inclusive, relative tolerance 1e-6); the data must reach both edges and
# at least 2 points must lie in the band.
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

# rf::band_min xs ys idx -- {least y, x where it occurs} over the indices idx
# (the first such x on a tie); rf::band_max likewise for the greatest y.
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

# ---------------------------------------------------------------------------
# Two-port stability: Rollett k and |delta|
# ---------------------------------------------------------------------------
#   delta = S11 S22 - S12 S21
#   k     = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|)
# Where |S12 S21| = 0 (a unilateral point) k is unbounded: there it is taken
# as +1e9 (or -1e9 when the numerator is negative), a large finite stand-in
# for +-infinity.  So the least k over a band is the least finite k when there
# is one, and 1e9 only when every point is unbounded.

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

# ---------------------------------------------------------------------------
# Contiguous 3 dB bandwidth
# ---------------------------------------------------------------------------
# rf::bw3db xs gdb xc what -- width of the contiguous region around xc where
# gdb >= peak - 3, the peak being the greatest gdb over all the data.  Each
# edge lies on the straight line (in dB) between the last point inside and
# the first point outside.  0 when xc itself is below peak - 3; an error when
# the region runs to either end of the data (its width would be truncated).

proc rf::bw3db {xs gdb xc what} {
    set peak [tcl::mathfunc::max {*}$gdb]
    set floor [expr {$peak - 3.0}]
    if {[interp $xs $gdb $xc $what] < $floor} {
        return 0.0
    }
    set n [llength $xs]
    # i0 <= xc <= i1, neighbouring grid points (the same when xc is on it)
    set i0 [bracket $xs $xc]
    set i1 [expr {[lindex $xs $i0] >= $xc ? $i0 : $i0 + 1}]
    if {$i1 >= $n} { set i1 [expr {$n - 1}] }
    # walk down from i0 to the first point below the floor
    set j $i0
    while {$j >= 0 && [lindex $gdb $j] >= $floor} { incr j -1 }
    if {$j < 0} {
        fail "$what: the 3 dB region reaches the low end of the data"
    }
    set lower [edge $xs $gdb $j [expr {$j + 1}] $floor]
    # walk up from i1 to the first point below the floor
    set j $i1
    while {$j < $n && [lindex $gdb $j] >= $floor} { incr j }
    if {$j >= $n} {
        fail "$what: the 3 dB region reaches the high end of the data"
    }
    set upper [edge $xs $gdb $j [expr {$j - 1}] $floor]
    expr {$upper - $lower}
}

# x where the straight line from point out (below the level) to point in
# (at or above it) meets the level.
proc rf::edge {xs ys out in level} {
    set xo [lindex $xs $out]; set yo [lindex $ys $out]
    set xi [lindex $xs $in];  set yi [lindex $ys $in]
    expr {$xo + ($xi - $xo)*($level - $yo)/($yi - $yo)}
}

# ---------------------------------------------------------------------------
# Level crossings
# ---------------------------------------------------------------------------
# rf::crossings ts vs level -- list of {t dir}, dir "rising" or "falling",
# for every pass of v through level (t by linear interpolation).  A sample
# exactly at the level counts as below it.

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

# ---------------------------------------------------------------------------
# Single-tone amplitude fit
# ---------------------------------------------------------------------------

# rf::resample ts ys t0 dt n -- y at t0 + (i + 1/2) dt, i = 0 .. n-1, on the
# straight lines between the samples (ts rising; the grid must lie inside).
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

# rf::solve3 M r -- x with M x = r, 3 by 3, Gaussian elimination with
# partial pivoting (M a list of rows).
proc rf::solve3 {M r} {
    for {set c 0} {$c < 3} {incr c} {
        set p $c
        for {set i [expr {$c + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $M $i $c]) > abs([lindex $M $p $c])} { set p $i }
        }
        if {[lindex $M $p $c] == 0.0} { fail "singular tone fit" }
        if {$p != $c} {
            set row [lindex $M $p]; lset M $p [lindex $M $c]; lset M $c $row
            set v [lindex $r $p];   lset r $p [lindex $r $c];   lset r $c $v
        }
        for {set i [expr {$c + 1}]} {$i < 3} {incr i} {
            set f [expr {[lindex $M $i $c]/[lindex $M $c $c]}]
            for {set j $c} {$j < 3} {incr j} {
                lset M $i $j [expr {[lindex $M $i $j] - $f*[lindex $M $c $j]}]
            }
            lset r $i [expr {[lindex $r $i] - $f*[lindex $r $c]}]
        }
    }
    set x {0 0 0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set s [lindex $r $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set s [expr {$s - [lindex $M $i $j]*[lindex $x $j]}]
        }
        lset x $i [expr {$s/[lindex $M $i $i]}]
    }
    return $x
}

# rf::tone_fit ts ys f0 tstart ncycles ppc -- least-squares fit of
#     y(t) = A cos(w t) + B sin(w t) + C,  w = 2 pi f0,
# over ncycles whole cycles from tstart, after resampling y onto a uniform
# grid of ppc points a cycle.  Returns a dict: A B C, amp = sqrt(A^2 + B^2),
# and resid_rms, the rms of y - fit over that grid.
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
    # normal equations for (A, B, C)
    lassign [solve3 [list [list $cc $cs $c1] [list $cs $ss $s1] [list $c1 $s1 $n]] \
                 [list $yc $ys_ $y1]] A B C
    set sum2 0.0
    foreach v $y {c s} $basis {
        set e [expr {$v - ($A*$c + $B*$s + $C)}]
        set sum2 [expr {$sum2 + $e*$e}]
    }
    dict create A $A B $B C $C amp [expr {hypot($A, $B)}] \
        resid_rms [expr {sqrt($sum2/$n)}]
}
