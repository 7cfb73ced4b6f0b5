# =============================================================================
# fit.test   Tests of model/fit.tcl on generated stage tables
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# off unless asked for: tclsh tests/fit.test -constraints knownMiss
if {"knownMiss" ni [configure -constraints]} { testConstraint knownMiss 0 }

namespace eval ::ft {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        ka_fit_test.[pid]]
    variable fits  {}
    file delete -force $tmp
    file mkdir $tmp
}
source [file join $ft::root model fit.tcl]

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc ft::case {name} {
    variable cases
    file join $cases $name
}

# fit::stage on a case, run once
proc ft::fit {name} {
    variable fits
    if {![dict exists $fits $name]} {
        dict set fits $name [fit::stage [case $name]]
    }
    dict get $fits $name
}

# Tolerances by kind: db compares 20 log10 of two amplitudes, rel a ratio,
# deg and abs a difference, exact an equality.
# Returns the mismatches, "" when every figure is as expected.
proc ft::check {fit expect} {
    set bad {}
    foreach {name kind want tolerance} $expect {
        if {![dict exists $fit $name]} {
            lappend bad "$name missing"
            continue
        }
        set got [dict get $fit $name]
        switch $kind {
            db      { set error [expr {abs(20.0*log10($got/$want))}] }
            rel     { set error [expr {abs($got/$want - 1.0)}] }
            deg     { set error [expr {abs($got - $want)}] }
            abs     { set error [expr {abs($got - $want)}] }
            exact   { set error [expr {$got == $want ? 0 : 1}]; set tolerance 0 }
            default { error "kind $kind" }
        }
        if {!($error <= $tolerance)} {
            lappend bad [format "%s = %.10g, expected %.10g (%s %g)" $name $got $want $kind $tolerance]
        }
    }
    join $bad "; "
}

# "" when script fails with a message matching pattern
proc ft::fails {script pattern} {
    if {![catch {uplevel 1 $script} msg opts]} {
        return "no error"
    }
    if {[lindex [dict get $opts -errorcode] 0] ne "FIT"} {
        return "error code [dict get $opts -errorcode]: $msg"
    }
    if {![regexp -- $pattern $msg]} {
        return "\"$msg\" does not match \"$pattern\""
    }
    return ""
}

# -----------------------------------------------------------------------------
# Answers by hand
# -----------------------------------------------------------------------------
# fit_rapp.tbl is Rapp with gain 4, sat 2, smooth 1, 150 deg and -15 deg of
# AM-PM at saturation, 14 levels from 20 mV in 2 dB steps. It loses 1 dB at
# u = (10^0.1 - 1)^(1/2) = 0.508847, so at r = u sat / gain = 254.42 mV. The
# fit interpolates the point between levels 12 and 13, in dB of input.
#
# The faults, each on the same stage:
#   fit_rapp_double.tbl          output column doubled: gain and sat double,
#                                the 1 dB point stays
#   fit_rapp_phase_negated.tbl   phase column negated: the phases turn sign
#   fit_rapp_swapped.tbl         input and output columns exchanged and the
#                                phase negated, the inverse stage: gain 1/4,
#                                -150 deg, and it expands, so never 1 dB down
#
# The swapped stage runs toward the pole of the inverse law, which the fitted
# law cannot follow, so its gain is held to 0.1 dB only. Every tolerance is
# far inside the 6.02 dB of a factor of 2 or the 300 deg of a turned sign.

set ft::rapp [list \
    gain          db  4.0     0.001 \
    phase_deg     deg 150.0   0.01 \
    sat           rel 2.0     1e-3 \
    smooth        rel 1.0     1e-3 \
    expand        rel 1.0     1e-3 \
    pm_expand_deg deg 0.0     0.01 \
    pm_sat_deg    deg -15.0   0.01 \
    resid_db      abs 0.0     0.001 \
    resid_deg     abs 0.0     0.01 \
    judged        exact 12    0 \
    in1db_bound   exact 0     0]

set ft::rapp_in1db 0.254424

# -----------------------------------------------------------------------------
# Known stages
# -----------------------------------------------------------------------------

test fit-keys {fit::stage returns the law, its residuals and the 1 dB point} -body {
    set fit [ft::fit fit_rapp.tbl]
    set missing {}
    foreach key {gain phase_deg sat smooth expand expand_at pm_expand_deg pm_sat_deg
                 resid_db resid_deg levels in1db in1db_bound} {
        if {![dict exists $fit $key]} { lappend missing $key }
    }
    set missing
} -result {}

test fit-rapp {a Rapp stage is recovered} -body {
    ft::check [ft::fit fit_rapp.tbl] $ft::rapp
} -result {}

test fit-rapp-in1db {the interpolated 1 dB point lies within 0.05 dB of the true one} -body {
    ft::check [ft::fit fit_rapp.tbl] [list in1db db $ft::rapp_in1db 0.05]
} -result {}

test fit-double {a doubled output doubles gain and sat and keeps the 1 dB point} -body {
    set base [ft::fit fit_rapp.tbl]
    ft::check [ft::fit fit_rapp_double.tbl] [list \
        gain        db  8.0 0.001 \
        sat         rel 4.0 1e-3 \
        phase_deg   deg 150.0 0.01 \
        pm_sat_deg  deg -15.0 0.01 \
        in1db       rel [dict get $base in1db] 1e-6 \
        in1db_bound exact 0 0]
} -result {}

test fit-phase-negated {a negated phase column turns the sign of both phases, and nothing else} -body {
    set base [ft::fit fit_rapp.tbl]
    ft::check [ft::fit fit_rapp_phase_negated.tbl] [list \
        gain          db  4.0 0.001 \
        sat           rel 2.0 1e-3 \
        phase_deg     deg -150.0 0.01 \
        pm_sat_deg    deg 15.0 0.01 \
        in1db         rel [dict get $base in1db] 1e-6]
} -result {}

test fit-swapped {exchanged columns read the inverse stage: gain 1/4, -150 deg, no compression} -body {
    ft::check [ft::fit fit_rapp_swapped.tbl] [list \
        gain        db  0.25 0.1 \
        phase_deg   deg -150.0 0.05 \
        in1db_bound exact 1 0 \
        levels      exact 14 0]
} -result {}

# fit_expand.tbl: gain 80, 165 deg, 1.6 times expansion about 1.5 mA, Rapp
# with sat 0.5 and smooth 3, AM-PM of 20 deg and -10 deg
test fit-expand {a stage that expands 4.1 dB before it compresses is recovered} -body {
    ft::check [ft::fit fit_expand.tbl] [list \
        gain          db  80.0 0.001 \
        phase_deg     deg 165.0 0.01 \
        sat           rel 0.5 1e-3 \
        smooth        rel 3.0 1e-3 \
        expand        rel 1.6 1e-3 \
        expand_at     rel 1.5e-3 1e-3 \
        pm_expand_deg deg 20.0 0.01 \
        pm_sat_deg    deg -10.0 0.01 \
        resid_db      abs 0.0 0.001 \
        resid_deg     abs 0.0 0.01 \
        levels        exact 14 0 \
        in1db_bound   exact 1 0]
} -result {}

test fit-linear {a stage that never compresses: the last input, flagged as a bound} -body {
    ft::check [ft::fit fit_linear.tbl] [list \
        gain        db  50.0 0.001 \
        phase_deg   deg -30.0 0.01 \
        resid_db    abs 0.0 0.001 \
        levels      exact 14 0 \
        in1db       rel [expr {1e-3*10.0**(26.0/20.0)}] 1e-6 \
        in1db_bound exact 1 0]
} -result {}

# Nine levels of stage 2 in the low range at tt, which gains 4.7 dB before
# it falls, beyond the reach of a plain Rapp law
test fit-stage2-low-tt {the transistor stage that expands most is fitted within 0.2 dB} -body {
    set fit [ft::fit fit_stage2_low_tt.tbl]
    list [expr {[dict get $fit resid_db] <= 0.2}] [expr {[dict get $fit expand] > 1.5}] \
        [dict get $fit levels] [dict get $fit in1db_bound]
} -result {1 1 9 1}

test fit-wrapped-phase {a phase that crosses 180 deg is unwrapped before the fit} -body {
    set path [file join $ft::tmp wrapped.tbl]
    exec tclsh [ft::case fit_make.tcl] $path -gain 4 -phase 175 -sat 2 -smooth 1 -pm_sat 20
    ft::check [fit::stage $path] [list \
        phase_deg  deg 175.0 0.01 \
        pm_sat_deg deg 20.0 0.01 \
        resid_deg  abs 0.0 0.01]
} -result {}

# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

foreach {name file pattern} {
    missing       fit_none.tbl          {fit_none.tbl: no such file$}
    empty         fit_empty.tbl         {fit_empty.tbl: empty file$}
    no-phase      fit_no_phase.tbl      {fit_no_phase.tbl: no column phase_deg$}
    nonnumeric    fit_nonnumeric.tbl    {fit_nonnumeric.tbl line 6: "1.59115031e-O1" is not a number$}
    nan           fit_nan.tbl           {fit_nan.tbl line 4: "nan" is not a number$}
    short-row     fit_short_row.tbl     {fit_short_row.tbl line 5: 3 fields, the header has 5$}
    three-levels  fit_three_levels.tbl  {fit_three_levels.tbl: 3 level\(s\), at least 4 needed$}
    falling       fit_falling.tbl       {fit_falling.tbl line 6: input 0.0316978638 does not rise from 0.0399052463$}
} {
    test fit-bad-$name "fit::read_table and fit::stage fail on $file" -body {
        set bad {}
        foreach command {fit::read_table fit::stage} {
            set result [ft::fails [list $command [ft::case $file]] $pattern]
            if {$result ne ""} { lappend bad "$command: $result" }
        }
        join $bad "; "
    } -result {}
}

test fit-bad-zero-bytes {a file of no bytes is empty} -body {
    set path [file join $ft::tmp zero.tbl]
    close [open $path w]
    ft::fails [list fit::stage $path] {zero.tbl: empty file$}
} -result {}

test fit-bad-negative {a negative output is refused} -body {
    set path [file join $ft::tmp negative.tbl]
    exec tclsh [ft::case fit_make.tcl] $path -scale -1
    ft::fails [list fit::stage $path] {negative.tbl line 3: input and output must be positive amplitudes$}
} -result {}

test fit-too-few-fitted {five good levels are too few for the law} -body {
    ft::fails {fit::stage [ft::case fit_five_levels.tbl]} \
        {fit_five_levels.tbl: 5 level\(s\), at least 6 needed$}
} -result {}

test fit-no-convergence {a fit that runs out of iterations fails} -body {
    set saved $fit::iterations
    set fit::iterations 1
    set result [ft::fails {fit::stage [ft::case fit_expand.tbl]} \
        {the AM-AM fit did not converge from any of 18 starts$}]
    set fit::iterations $saved
    set result
} -result {}

# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

proc ft::all_stages {} {
    set fits {}
    foreach {stage name} {1 fit_rapp.tbl 2_high fit_expand.tbl 2_low fit_linear.tbl
                          3_high fit_rapp_double.tbl 3_low fit_rapp_phase_negated.tbl} {
        dict set fits $stage [fit $name]
    }
    return $fits
}

proc ft::read_lines {path} {
    set chan [open $path]
    set lines [split [read -nonewline $chan] \n]
    close $chan
    return $lines
}

test fit-params-generated {the parameter file says on its first line that it is generated, and by what} -body {
    set path [file join $ft::tmp params.svh]
    fit::write_params $path [ft::all_stages]
    regexp {^// Generated by fit::write_params in model/fit.tcl} [lindex [ft::read_lines $path] 0]
} -result 1

test fit-params-values {one localparam a model parameter, each value as fitted} -body {
    set path [file join $ft::tmp params.svh]
    set fits [ft::all_stages]
    fit::write_params $path $fits
    set bad {}
    set count 0
    foreach line [ft::read_lines $path] {
        if {![regexp {^localparam real (S[123](?:_HIGH|_LOW)?)_([A-Z_]+) += (\S+);$} $line -> prefix name value]} {
            continue
        }
        incr count
        set stage [string tolower [string range $prefix 1 end]]
        set want [dict get $fits $stage [string tolower $name]]
        if {abs($value - $want) > 1e-11*abs($want)} { lappend bad "$prefix $name: $value against $want" }
    }
    list $count [join $bad "; "]
} -result {40 {}}

test fit-params-missing-stage {write_params fails without stage 2_low} -body {
    set fits [dict remove [ft::all_stages] 2_low]
    ft::fails [list fit::write_params [file join $ft::tmp params.svh] $fits] {no fit for stage 2_low$}
} -result {}

test fit-params-not-finite {write_params fails on a value that is not a finite number} -body {
    set fits [ft::all_stages]
    dict set fits 3_high sat Inf
    ft::fails [list fit::write_params [file join $ft::tmp params.svh] $fits] {stage 3_high has sat = Inf$}
} -result {}

# -----------------------------------------------------------------------------

file delete -force $ft::tmp
cleanupTests
