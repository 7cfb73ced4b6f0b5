# =============================================================================
# fit.tcl   Stage-law fits for the ka_driver envelope model
# =============================================================================

source [file join [file dirname [file dirname [file normalize [info script]]]] meas rf.tcl]

namespace eval fit {
    variable columns      {level input output phase_deg}
    variable min_levels   4
    variable min_fitted   6        ;# more than the five AM-AM parameters
    variable compression  1.0      ;# dB
    variable past         1.0      ;# dB of input past the 1 dB point, judged
    variable iterations   10000    ;# a start that runs out is dropped, see note "Stage-law fit out of iterations"
    variable step         1e-6     ;# Jacobian step, in log parameters
    variable ridge        1e-6     ;# AM-PM, deg^2 a level per deg^2 of share
    variable flat_db      0.01     ;# less expansion than this has no AM-PM share
    variable stages       {1 2_high 2_low 3_high 3_low}
    variable names        {gain phase_deg sat smooth expand expand_at pm_expand_deg pm_sat_deg}
}

# =============================================================================
# Errors
# =============================================================================

proc fit::fail {args} {
    return -code error -errorcode {FIT MODEL} [join $args " "]
}

# =============================================================================
# Stage tables
# =============================================================================
# Returns a dict: path, input, output, phase (one list a column, one entry a
# level).

proc fit::read_table {path} {
    variable columns
    variable min_levels
    if {[catch {rf::slurp $path} text]} { fail $text }

    # header and rows, comments and blank lines left out
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set names {}
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {$names eq ""} {
            set names $fields
            foreach name $columns {
                if {$name ni $names} { fail "$path: no column $name" }
            }
            continue
        }
        if {[llength $fields] != [llength $names]} {
            fail "$path line $lineno: [llength $fields] fields, the header has [llength $names]"
        }
        foreach field $fields {
            if {![regexp $number $field] || ![rf::finite $field]} {
                fail "$path line $lineno: \"$field\" is not a number"
            }
        }
        lappend rows [list $lineno {*}$fields]
    }
    if {$names eq ""} {
        fail "$path: empty file"
    }
    if {[llength $rows] < $min_levels} {
        fail "$path: [llength $rows] level(s), at least $min_levels needed"
    }

    # columns; the line number leads each row
    set at {}
    foreach name $columns {
        dict set at $name [expr {[lsearch -exact $names $name] + 1}]
    }
    set input {}
    set output {}
    set phase {}
    set previous 0.0
    foreach row $rows {
        set lineno [lindex $row 0]
        set in  [expr {double([lindex $row [dict get $at input]])}]
        set out [expr {double([lindex $row [dict get $at output]])}]
        if {!($in > 0.0) || !($out > 0.0)} {
            fail "$path line $lineno: input and output must be positive amplitudes"
        }
        if {!($in > $previous)} {
            fail "$path line $lineno: input $in does not rise from $previous"
        }
        set previous $in
        lappend input $in
        lappend output $out
        lappend phase [expr {double([lindex $row [dict get $at phase_deg]])}]
    }
    dict create path $path input $input output $output phase $phase
}

# =============================================================================
# Stage law
# =============================================================================
# The AM-AM law is Rapp's times a bounded expansion term, so the gain can
# rise by a factor expand before it compresses and the output still
# saturates, at sat times expand:
#
#   u = gain r / sat,   v = (r / expand_at)^2
#   G(r) = gain (1 + expand v) / (1 + v) / (1 + u^(2 smooth))^(1/(2 smooth))
#
# The phase takes one share from each term:
#
#   phi(r) = phase_deg + pm_expand_deg v / (1 + v) + pm_sat_deg u^2 / (1 + u^2)
#
# model/ka_driver.sv carries the same two equations.

proc fit::gain_at {law r} {
    dict with law {
        set u [expr {$gain*$r/$sat}]
        set v [expr {($r/$expand_at)**2}]
        expr {$gain*(1.0 + $expand*$v)/(1.0 + $v)/(1.0 + $u**(2.0*$smooth))**(0.5/$smooth)}
    }
}

proc fit::phase_at {law r} {
    dict with law {
        set u [expr {$gain*$r/$sat}]
        set v [expr {($r/$expand_at)**2}]
        expr {$phase_deg + $pm_expand_deg*$v/(1.0 + $v) + $pm_sat_deg*$u*$u/(1.0 + $u*$u)}
    }
}

# =============================================================================
# Compression point
# =============================================================================
# Returns {in1db bound}. Expansion is allowed, so the point is the first fall
# to the first level's gain less 1 dB, interpolated in dB of input by
# rf::compression_point. A table that never gets there gives its last
# input as a bound.

proc fit::compression_point {input output} {
    variable compression
    set levels [lmap in $input {rf::db20 $in}]
    set gains  [lmap in $input out $output {rf::db20 [expr {$out/$in}]}]
    lassign [rf::compression_point $levels $gains $compression] point bound
    list [expr {10.0**($point/20.0)}] $bound
}

# =============================================================================
# AM-AM fit
# =============================================================================
# Levenberg-Marquardt on the gain error in dB. The five parameters are fitted
# as logarithms and held in a box around the data, because a table that ends
# before the stage saturates leaves sat free to run off, and one without
# expansion leaves expand_at free. sat stays below three times the greatest
# output, so that such a stage does not run far past its data unsaturated.

proc fit::amam_law {x} {
    lassign [lmap value $x {expr {exp($value)}}] gain sat smooth expand expand_at
    dict create gain $gain sat $sat smooth $smooth expand $expand expand_at $expand_at
}

# gain_at written out, because this runs for every trial of every start
proc fit::amam_residuals {x input gains} {
    lassign [lmap value $x {expr {exp($value)}}] gain sat smooth expand expand_at
    set power [expr {2.0*$smooth}]
    lmap r $input g $gains {
        set u [expr {$gain*$r/$sat}]
        set v [expr {($r/$expand_at)**2}]
        expr {20.0*log10($gain*(1.0 + $expand*$v)/(1.0 + $v)) - 20.0/$power*log10(1.0 + $u**$power) - $g}
    }
}

proc fit::sum_squares {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value*$value}] }
    return $sum
}

proc fit::clamp {x box} {
    lmap value $x limits $box {
        lassign $limits lo hi
        expr {min(max($value, $lo), $hi)}
    }
}

# Returns {x cost} at convergence, or {} when the iterations run out. When
# no damping finds a lower cost, x is taken as the minimum.
proc fit::levenberg {x box input gains} {
    variable iterations
    variable step
    set n [llength $x]
    set residuals [amam_residuals $x $input $gains]
    set cost [sum_squares $residuals]
    set lambda 1e-3
    for {set iter 0} {$iter < $iterations} {incr iter} {
        if {$cost < 1e-24} { return [list $x $cost] }

        # forward-difference Jacobian
        set jacobian {}
        for {set j 0} {$j < $n} {incr j} {
            set shifted [lreplace $x $j $j [expr {[lindex $x $j] + $step}]]
            lappend jacobian [lmap a [amam_residuals $shifted $input $gains] b $residuals {
                expr {($a - $b)/$step}
            }]
        }

        # normal equations
        set normal {}
        set rhs {}
        for {set a 0} {$a < $n} {incr a} {
            set row {}
            for {set b 0} {$b < $n} {incr b} {
                set s 0.0
                foreach p [lindex $jacobian $a] q [lindex $jacobian $b] { set s [expr {$s + $p*$q}] }
                lappend row $s
            }
            lappend normal $row
            set s 0.0
            foreach p [lindex $jacobian $a] e $residuals { set s [expr {$s - $p*$e}] }
            lappend rhs $s
        }

        # damped steps until one lowers the cost
        while 1 {
            set damped $normal
            for {set a 0} {$a < $n} {incr a} {
                set d [lindex $normal $a $a]
                lset damped $a $a [expr {$d + $lambda*max($d, 1e-9)}]
            }
            set delta [rf::solve $damped $rhs]
            set trial [clamp [lmap value $x d $delta {expr {$value + $d}}] $box]
            set trial_residuals [amam_residuals $trial $input $gains]
            set trial_cost [sum_squares $trial_residuals]
            if {$trial_cost < $cost} { break }
            set lambda [expr {$lambda*10.0}]
            if {$lambda > 1e12} { return [list $x $cost] }
        }
        set fall [expr {$cost - $trial_cost}]
        set moved [tcl::mathfunc::max {*}[lmap a $trial b $x {expr {abs($a - $b)}}]]
        set x $trial
        set residuals $trial_residuals
        set cost $trial_cost
        set lambda [expr {max($lambda/10.0, 1e-9)}]
        if {$fall <= 1e-8*$cost || $moved < 1e-10} { return [list $x $cost] }
    }
    return {}
}

# Returns the best AM-AM law over a few starts. A start whose arithmetic
# fails (an overflow far from the data) is dropped like one that does not
# converge.
proc fit::amam {input gains in1db} {
    set r0 [lindex $input 0]
    set r1 [lindex $input end]
    set g0 [expr {10.0**([lindex $gains 0]/20.0)}]
    set gmax [expr {10.0**([tcl::mathfunc::max {*}$gains]/20.0)}]
    set out_top [tcl::mathfunc::max {*}[lmap r $input g $gains {expr {$r*10.0**($g/20.0)}}]]

    set box [list \
        [list [expr {log($g0/100.0)}] [expr {log($g0*100.0)}]] \
        [list [expr {log($out_top/100.0)}] [expr {log($out_top*3.0)}]] \
        [list [expr {log(0.2)}] [expr {log(10.0)}]] \
        [list [expr {log(0.1)}] [expr {log(10.0)}]] \
        [list [expr {log($r0/10.0)}] [expr {log($r1*10.0)}]]]

    set best {}
    set best_cost Inf
    set tried 0
    set trouble ""
    foreach smooth {1.0 3.0} {
        foreach expand [list 0.8 1.25 [expr {($gmax/$g0)**2}]] {
            foreach expand_at [list [expr {3.0*$r0}] [expr {sqrt($r0*$in1db)}] [expr {$in1db/2.0}]] {
                set x [clamp [list [expr {log($g0)}] [expr {log($g0*$in1db*1.2)}] \
                    [expr {log($smooth)}] [expr {log($expand)}] [expr {log($expand_at)}]] $box]
                incr tried
                if {[catch {levenberg $x $box $input $gains} found]} {
                    set trouble " (last error: $found)"
                    continue
                }
                if {$found eq ""} { continue }
                lassign $found x cost
                if {$cost < $best_cost} {
                    set best $x
                    set best_cost $cost
                }
            }
        }
    }
    if {$best eq ""} {
        fail "the AM-AM fit did not converge from any of $tried starts$trouble"
    }
    amam_law $best
}

# =============================================================================
# AM-PM fit
# =============================================================================
# Linear in its three coefficients once the AM-AM law is known. A share that
# hardly varies over the data, or the expansion share of a stage that does
# not expand, is left out, because its coefficient would only trade against
# the others. A light ridge on the two shares does the same where their
# shapes nearly coincide over the data, which would otherwise give two huge
# coefficients of opposite sign.

proc fit::unwrap {phase} {
    set out [list [lindex $phase 0]]
    set previous [lindex $phase 0]
    foreach value [lrange $phase 1 end] {
        set value [expr {$value - 360.0*round(($value - $previous)/360.0)}]
        lappend out $value
        set previous $value
    }
    return $out
}

proc fit::ampm {law input phase} {
    variable ridge
    variable flat_db
    set shares {}
    foreach r $input {
        set u [expr {[dict get $law gain]*$r/[dict get $law sat]}]
        set v [expr {($r/[dict get $law expand_at])**2}]
        lappend shares [list 1.0 [expr {$v/(1.0 + $v)}] [expr {$u*$u/(1.0 + $u*$u)}]]
    }
    set keep {0}
    foreach j {1 2} {
        set column [lmap share $shares {lindex $share $j}]
        set spread [expr {[tcl::mathfunc::max {*}$column] - [tcl::mathfunc::min {*}$column]}]
        if {$spread > 0.05} { lappend keep $j }
    }
    if {abs([rf::db20 [dict get $law expand]]) < $flat_db} {
        set keep [lsearch -all -inline -not -exact $keep 1]
    }

    set normal {}
    set rhs {}
    foreach a $keep {
        set row {}
        foreach b $keep {
            set s [expr {$a == $b && $a > 0 ? $ridge*[llength $shares] : 0.0}]
            foreach share $shares { set s [expr {$s + [lindex $share $a]*[lindex $share $b]}] }
            lappend row $s
        }
        lappend normal $row
        set s 0.0
        foreach share $shares y $phase { set s [expr {$s + [lindex $share $a]*$y}] }
        lappend rhs $s
    }
    if {[catch {rf::solve $normal $rhs} solution]} {
        fail "the AM-PM fit is singular"
    }
    set coefficients {0.0 0.0 0.0}
    foreach j $keep value $solution { lset coefficients $j $value }

    # small-signal phase within half a turn of zero
    lassign $coefficients phase_deg pm_expand_deg pm_sat_deg
    set phase_deg [expr {$phase_deg - 360.0*round($phase_deg/360.0)}]
    dict create phase_deg $phase_deg pm_expand_deg $pm_expand_deg pm_sat_deg $pm_sat_deg
}

# =============================================================================
# Stage fit
# =============================================================================

# Returns a dict of every level of a table: input, gains (dB), phase
# (unwrapped), levels, judged (how many lie up to past dB of input beyond
# the compression point), in1db and in1db_bound. The law is fitted to every
# level, because the model is used over the whole drive of the stage bench,
# and its error is judged over the first judged levels.
proc fit::fitted_levels {path} {
    variable min_fitted
    variable past
    set tbl [read_table $path]
    set input  [dict get $tbl input]
    set output [dict get $tbl output]
    lassign [compression_point $input $output] in1db bound

    set count [llength $input]
    if {$count < $min_fitted} {
        fail "$path: $count level(s), at least $min_fitted needed"
    }
    set top [expr {$in1db*10.0**($past/20.0)*(1.0 + 1e-9)}]
    set judged 0
    foreach r $input { if {$r <= $top} { incr judged } }
    dict create \
        input       $input \
        gains       [lmap r $input out $output {rf::db20 [expr {$out/$r}]}] \
        phase       [unwrap [dict get $tbl phase]] \
        levels      $count \
        judged      $judged \
        in1db       $in1db \
        in1db_bound $bound
}

# the first count levels
proc fit::first_levels {levels count} {
    foreach key {input gains phase} {
        dict set levels $key [lrange [dict get $levels $key] 0 $count-1]
    }
    return $levels
}

# greatest AM-AM (dB) and AM-PM (deg) errors of a law over fitted levels
proc fit::errors {law levels} {
    set resid_db 0.0
    set resid_deg 0.0
    foreach r [dict get $levels input] g [dict get $levels gains] y [dict get $levels phase] {
        set resid_db [expr {max($resid_db, abs([rf::db20 [gain_at $law $r]] - $g))}]
        set error [expr {[phase_at $law $r] - $y}]
        set error [expr {$error - 360.0*round($error/360.0)}]
        set resid_deg [expr {max($resid_deg, abs($error))}]
    }
    dict create resid_db $resid_db resid_deg $resid_deg
}

proc fit::stage {path} {
    variable names
    set levels [fitted_levels $path]
    set input [dict get $levels input]
    set law [amam $input [dict get $levels gains] [dict get $levels in1db]]
    set law [dict merge $law [ampm $law $input [dict get $levels phase]]]
    foreach name $names {
        if {![rf::finite [dict get $law $name]]} {
            fail "$path: the fit gives $name = [dict get $law $name]"
        }
    }
    judged_errors $law $levels $path
}

# resid_db and resid_deg over the judged levels, resid_all_db and
# resid_all_deg over all, with the table's level counts and 1 dB point
proc fit::judged_errors {law levels path} {
    set all [errors $law $levels]
    dict merge $law [errors $law [first_levels $levels [dict get $levels judged]]] \
        [dict create resid_all_db [dict get $all resid_db] resid_all_deg [dict get $all resid_deg]] \
        [dict filter $levels key levels judged in1db in1db_bound] [dict create table $path]
}

# =============================================================================
# Parameter file
# =============================================================================
# One localparam a model parameter, named as in model/ka_driver.sv: S1_ for
# the shared stage, then S2_HIGH_, S2_LOW_, S3_HIGH_ and S3_LOW_.

proc fit::prefix {stage} {
    return S[string toupper $stage]_
}

proc fit::write_params {path fits} {
    variable stages
    variable names
    foreach stage $stages {
        if {![dict exists $fits $stage]} {
            fail "write_params: no fit for stage $stage"
        }
        foreach name $names {
            if {![dict exists $fits $stage $name]} {
                fail "write_params: stage $stage has no $name"
            }
            if {![rf::finite [dict get $fits $stage $name]]} {
                fail "write_params: stage $stage has $name = [dict get $fits $stage $name]"
            }
        }
    }

    set lines {}
    lappend lines "// Generated by fit::write_params in model/fit.tcl from the stage tables below."
    lappend lines "// A new fit overwrites this file."
    foreach stage $stages {
        set fit [dict get $fits $stage]
        set table [expr {[dict exists $fit table] ? [dict get $fit table] : "(no table)"}]
        lappend lines [format "//   %-7s %s, %d levels, %.3f dB, %.2f deg over the first %d" $stage $table \
            [dict get $fit levels] [dict get $fit resid_db] [dict get $fit resid_deg] [dict get $fit judged]]
    }
    foreach stage $stages {
        lappend lines ""
        foreach name $names {
            set param [string toupper [prefix $stage]$name]
            lappend lines [format "localparam real %-22s = %.12e;" $param [dict get $fits $stage $name]]
        }
    }
    if {[catch {
        set chan [open $path w]
        puts $chan [join $lines \n]
        close $chan
    } msg]} {
        fail "$path: cannot write ($msg)"
    }
    return $path
}
