# =============================================================================
# compression.test   Tests of meas/compression.tcl on generated tones
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# off unless asked for: tclsh tests/compression.test -constraints knownMiss
if {"knownMiss" ni [configure -constraints]} { testConstraint knownMiss 0 }

namespace eval ::cp {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        ka_compression_test.[pid]]
    file delete -force $tmp
    file mkdir $tmp
}

# -----------------------------------------------------------------------------
# Running the script
# -----------------------------------------------------------------------------

proc cp::folder {name} {
    variable tmp
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# cp::make dir range ?-option value ...? -- compression_range.dat by cp_make.tcl
proc cp::make {dir range args} {
    variable cases
    exec tclsh [file join $cases cp_make.tcl] [file join $dir compression_$range.dat] {*}$args
    return $dir
}

proc cp::copy {dir range source} {
    file copy -force $source [file join $dir compression_$range.dat]
    return $dir
}

# Returns a dict: code, out, err.  SIGNOFF_DIR is dir, or unset when dir
# is empty.
proc cp::run {dir args} {
    variable root
    variable tmp
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$dir ne ""} { set ::env(SIGNOFF_DIR) $dir }
    set outfile [file join $tmp stdout.txt]
    set errfile [file join $tmp stderr.txt]
    set failed [catch {
        exec tclsh [file join $root meas compression.tcl] {*}$args > $outfile 2> $errfile
    } msg opts]
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set code 0
    if {$failed} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "could not run compression.tcl: $msg" }
        set code [lindex $ec 2]
    }
    set chan [open $outfile]; set out [read -nonewline $chan]; close $chan
    set chan [open $errfile]; set err [read -nonewline $chan]; close $chan
    file delete $outfile $errfile
    dict create code $code out $out err $err
}

# The printed figures as a dict; every line must read "name = number".
proc cp::figures {result} {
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

# Tolerances by kind: point (ip1db, op1db) 0.05 dB, gain 0.01 dB, volt
# 3 mV (the peak of a sampled tone), exact.
# Returns the mismatches, "" when every figure is as expected.
proc cp::check {figs expect} {
    set bad {}
    foreach {name kind want} $expect {
        if {![dict exists $figs $name]} {
            lappend bad "$name missing"
            continue
        }
        set got [dict get $figs $name]
        switch $kind {
            point   { set ok [expr {abs($got - $want) <= 0.05}] }
            volt    { set ok [expr {abs($got - $want) <= 0.003}] }
            gain    { set ok [expr {abs($got - $want) <= 0.01}] }
            exact   { set ok [expr {$got == $want}] }
            default { error "kind $kind" }
        }
        if {!$ok} {
            lappend bad [format "%s = %s, expected %s %.8g" $name $got $kind $want]
        }
    }
    join $bad "; "
}

# "" when the script exited non-zero with one line on stderr matching
# pattern and nothing on stdout
proc cp::fails {result pattern} {
    set bad {}
    if {[dict get $result code] == 0} { lappend bad "exit status 0" }
    if {[dict get $result out] ne ""} { lappend bad "stdout: [dict get $result out]" }
    set err [dict get $result err]
    if {$err eq "" || [llength [split $err \n]] != 1} {
        lappend bad "stderr is not one line: $err"
    } elseif {![regexp -- $pattern $err]} {
        lappend bad "stderr \"$err\" does not match \"$pattern\""
    }
    join $bad "; "
}

# -----------------------------------------------------------------------------
# Answers by hand
# -----------------------------------------------------------------------------
# The EMF amplitude for an available power P (dBm) into 50 ohm is
# a = sqrt(8 * 50 ohm * 1 mW * 10^(P/10)), and the amplifier's output tone is
# b = g a / (1 + (g a/vsat)^(2p))^(1/(2p)) with g = 10^(G/20)/2, so the
# transducer gain 20 log10(2b/a) falls below G by 10/p log10(1 + u^(2p)),
# u = g a / vsat.  It is 1 dB down where 1 + u^(2p) = 10^(2p/20), so
#
#   u1 = (10^(p/10) - 1)^(1/(2p)),   a1 = u1 vsat / g.
#
# For p = 2 this is u1 = (10^0.2 - 1)^(1/4) = 0.87449.

set cp::levels 16
set cp::pin0   -40.0
set cp::step   2.0

proc cp::emf {pin} { expr {sqrt(8.0*50.0*1e-3*10.0**($pin/10.0))} }
proc cp::dbm {a}   { expr {10.0*log10($a*$a/(8.0*50.0)/1e-3)} }

# Exact transducer gain (dB) at pin for a model {gain vsat p ?bump bumpat
# bumpwidth?}; a vsat of 0 is no compression.
proc cp::gain_at {pin model} {
    lassign $model gain vsat p bump bumpat bumpwidth
    set db $gain
    if {$vsat > 0} {
        set u [expr {10.0**($gain/20.0)/2.0*[emf $pin]/$vsat}]
        set db [expr {$db - 10.0/$p*log10(1.0 + $u**(2.0*$p))}]
    }
    if {$bump ne ""} {
        set db [expr {$db + $bump*exp(-0.5*(($pin - $bumpat)/$bumpwidth)**2)}]
    }
    return $db
}

proc cp::true_ip1db {model} {
    lassign $model gain vsat p
    set u1 [expr {(10.0**($p/10.0) - 1.0)**(1.0/(2.0*$p))}]
    dbm [expr {$u1*$vsat/(10.0**($gain/20.0)/2.0)}]
}

# Expected figures for range R: the exact gains at the levels (the uniform
# 16-level grid unless pins lists them), G0 the first, and the 1 dB point
# by the script's own rule (linear in dB between the two levels around the
# first fall to G0 - 1 dB).  With reference max the fall is taken from the
# largest gain instead, a wrong rule that the expansion case must catch.
# The collector peaks are vdc + q b at each level, b the output tone, taken
# between the same two levels.
proc cp::expected {range model {reference gain0} {collectors {1.2 0.5 1.5}} {pins {}}} {
    variable levels
    variable pin0
    variable step
    lassign $collectors vdc q2 q3
    if {[llength $pins] == 0} {
        for {set k 0} {$k < $levels} {incr k} { lappend pins [expr {$pin0 + $k*$step}] }
    }
    set gains {}
    set tones {}
    foreach pin $pins {
        lappend gains [gain_at $pin $model]
        lappend tones [expr {[emf $pin]/2.0*10.0**([lindex $gains end]/20.0)}]
    }
    set gain0 [lindex $gains 0]
    set top [tcl::mathfunc::max {*}$gains]
    set target [expr {($reference eq "max" ? $top : $gain0) - 1.0}]
    set ip1db [lindex $pins end]
    set tone [lindex $tones end]
    set bound 1
    for {set k 1} {$k < [llength $pins]} {incr k} {
        set g1 [lindex $gains $k]
        if {$g1 <= $target} {
            set g0 [lindex $gains $k-1]
            set p0 [lindex $pins $k-1]
            set frac [expr {($target - $g0)/($g1 - $g0)}]
            set ip1db [expr {$p0 + ([lindex $pins $k] - $p0)*$frac}]
            set b0 [lindex $tones $k-1]
            set tone [expr {$b0 + ([lindex $tones $k] - $b0)*$frac}]
            set bound 0
            break
        }
    }
    set vce_q2 [expr {$vdc + $q2*$tone}]
    set vce_q3 [expr {$vdc + $q3*$tone}]
    lassign [collector_limit $pins $tones $collectors] limit limit_bound
    list ip1db_${range}_dbm point $ip1db ip1db_${range}_bound exact $bound \
        op1db_${range}_dbm point [expr {$ip1db + $gain0 - 1.0}] \
        gain0_${range}_db gain $gain0 gain_max_${range}_db gain $top \
        expansion_${range}_db gain [expr {$top - $gain0}] \
        levels_${range} exact [llength $pins] \
        vce_q2_${range}_v volt $vce_q2 vce_q3_${range}_v volt $vce_q3 \
        vce_peak_${range}_v volt [expr {max($vce_q2, $vce_q3)}] \
        pin_vce_max_${range}_dbm point $limit pin_vce_max_${range}_bound exact $limit_bound
}

# The input at which the greater collector peak, vdc + q b, first passes
# 1.6 V, linear in volts between the two levels around it, as the script
# takes it: {pin bound}, the last level and 1 when it never passes, the first
# level and -1 when it starts past.
proc cp::collector_limit {pins tones collectors} {
    lassign $collectors vdc q2 q3
    set q [expr {max($q2, $q3)}]
    set k 0
    foreach pin $pins tone $tones {
        set peak [expr {$vdc + $q*$tone}]
        if {$peak > 1.6} {
            if {$k == 0} { return [list $pin -1] }
            set frac [expr {(1.6 - $last)/($peak - $last)}]
            return [list [expr {$last_pin + $frac*($pin - $last_pin)}] 0]
        }
        set last $peak
        set last_pin $pin
        incr k
    }
    list [lindex $pins end] 1
}

# Exact input (dBm) at which the output tone of a Rapp model reaches b:
# g a = b / (1 - (b/vsat)^(2p))^(1/(2p)).
proc cp::input_for_tone {model b} {
    lassign $model gain vsat p
    set x [expr {$b/(1.0 - ($b/$vsat)**(2.0*$p))**(1.0/(2.0*$p))}]
    dbm [expr {$x/(10.0**($gain/20.0)/2.0)}]
}

proc cp::generator_options {model} {
    lassign $model gain vsat p bump bumpat bumpwidth
    set args [list -gain $gain -vsat $vsat -p $p]
    if {$bump ne ""} { lappend args -bump $bump -bumpat $bumpat -bumpwidth $bumpwidth }
    return $args
}

# -----------------------------------------------------------------------------
# Amplifier models
# -----------------------------------------------------------------------------
# strong   G 20 dB, vsat 0.3 V, true input 1 dB point -21.62 dBm
# weak     G 8 dB, vsat 0.2 V, true input 1 dB point -13.14 dBm
# expand   strong with a 0.5 dB Gaussian bump at -30 dBm (3 dB wide), so the
#          gain at -30 dBm stands 0.47 dB above G0
# linear   G 15 dB, no compression up to the last level (-10 dBm)

set cp::strong {20.0 0.3 2}
set cp::weak   {8.0 0.2 2}
set cp::expand {20.0 0.3 2 0.5 -30.0 3.0}
set cp::linear {15.0 0 2}

# strong in the high file and weak in the low file, then the other way round
set cp::dir_rapp [cp::folder rapp]
cp::make $cp::dir_rapp high {*}[cp::generator_options $cp::strong]
cp::make $cp::dir_rapp low  {*}[cp::generator_options $cp::weak]
set cp::dir_swapped [cp::folder swapped]
cp::copy $cp::dir_swapped high [file join $cp::dir_rapp compression_low.dat]
cp::copy $cp::dir_swapped low  [file join $cp::dir_rapp compression_high.dat]

set cp::good_low [file join $cp::dir_rapp compression_low.dat]

# figures of the Rapp folder, run once
proc cp::rapp_figures {} {
    variable rapp_figures
    if {![info exists rapp_figures]} {
        variable dir_rapp
        set rapp_figures [figures [run $dir_rapp]]
    }
    return $rapp_figures
}

# six small-signal levels, for the option checks
set cp::dir_short [cp::folder short]
cp::make $cp::dir_short high -levels 6 {*}[cp::generator_options $cp::strong]
cp::make $cp::dir_short low  -levels 6 {*}[cp::generator_options $cp::weak]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

test compression-names {compression.tcl prints its figures, high range first} -body {
    dict keys [cp::rapp_figures]
} -result {ip1db_high_dbm ip1db_high_bound op1db_high_dbm gain0_high_db gain_max_high_db expansion_high_db levels_high vce_q2_high_v vce_q3_high_v vce_peak_high_v pin_vce_max_high_dbm pin_vce_max_high_bound pin_up_dbm pin_up_bound pin_up_res_db weak_above_up_high ip1db_low_dbm ip1db_low_bound op1db_low_dbm gain0_low_db gain_max_low_db expansion_low_db levels_low vce_q2_low_v vce_q3_low_v vce_peak_low_v pin_vce_max_low_dbm pin_vce_max_low_bound pin_down_dbm pin_down_bound pin_down_res_db weak_above_down_low backoff_db hysteresis_db}

# The hand answer interpolates between the exact gains at the 2 dB levels,
# as the script does; the step leaves it 0.08 dB (strong) and 0.14 dB (weak)
# from the true point.
test compression-rapp {Rapp p = 2: strong amplifier in the high file, weak in the low file} -body {
    cp::check [cp::rapp_figures] \
        [concat [cp::expected high $cp::strong] [cp::expected low $cp::weak]]
} -result {}

test compression-swapped {the two amplifiers swapped between the files} -body {
    cp::check [cp::figures [cp::run $cp::dir_swapped]] \
        [concat [cp::expected high $cp::weak] [cp::expected low $cp::strong]]
} -result {}

test compression-interpolation {the interpolated hand answers lie within 0.2 dB of the true 1 dB points} -body {
    set bad {}
    foreach model [list $cp::strong $cp::weak] {
        set interpolated [lindex [cp::expected high $model] 2]
        set true [cp::true_ip1db $model]
        if {abs($interpolated - $true) > 0.2} {
            lappend bad "$model: $interpolated against $true dBm"
        }
    }
    join $bad "; "
} -result {}

test compression-true-point {the measured points lie within 0.2 dB of the true 1 dB points} -body {
    set figs [cp::rapp_figures]
    set bad {}
    foreach {range model} [list high $cp::strong low $cp::weak] {
        set got [dict get $figs ip1db_${range}_dbm]
        set true [cp::true_ip1db $model]
        if {abs($got - $true) > 0.2} { lappend bad "$range: $got against $true dBm" }
    }
    join $bad "; "
} -result {}

test compression-expansion {0.5 dB of gain expansion before compression} -body {
    set dir [cp::folder expansion]
    cp::make $dir high {*}[cp::generator_options $cp::expand]
    cp::copy $dir low $cp::good_low
    cp::check [cp::figures [cp::run $dir]] \
        [concat [cp::expected high $cp::expand] [cp::expected low $cp::weak]]
} -result {}

# The expansion case must tell the rules apart: taking the 1 dB fall from
# the largest gain instead of G0 reads a point well away.
test compression-expansion-discriminates {the expansion case moves a wrong rule by more than 0.2 dB} -body {
    set right [lindex [cp::expected high $cp::expand gain0] 2]
    set wrong [lindex [cp::expected high $cp::expand max] 2]
    expr {abs($right - $wrong) > 0.2}
} -result 1

test compression-expansion-figure {the expansion case reads 0.47 dB of expansion, the plain one none} -body {
    set dir [cp::folder expansion_figure]
    cp::make $dir high {*}[cp::generator_options $cp::expand]
    cp::copy $dir low $cp::good_low
    set figs [cp::figures [cp::run $dir]]
    set high [dict get $figs expansion_high_db]
    set low  [dict get $figs expansion_low_db]
    list [expr {abs($high - 0.47) < 0.02}] [expr {abs($low) < 0.01}]
} -result {1 1}

# Q2 swings more than Q3 here, so the peak of the range is Q2's.
test compression-collector-order {the collector peak of the range is the greater of Q2 and Q3, in either order} -body {
    set dir [cp::folder collectors]
    cp::make $dir high -q2 1.5 -q3 0.5 {*}[cp::generator_options $cp::strong]
    cp::make $dir low  -vdc 1.0 -q2 0.25 -q3 1.0 {*}[cp::generator_options $cp::weak]
    cp::check [cp::figures [cp::run $dir]] [concat \
        [cp::expected high $cp::strong gain0 {1.2 1.5 0.5}] \
        [cp::expected low $cp::weak gain0 {1.0 0.25 1.0}]]
} -result {}

# Q3 (q 1.5 on 1.2 V) passes 1.6 V where the output tone reaches 0.2667 V,
# at -19.35 dBm in for the strong model; the weak model's tone stays under
# its vsat of 0.2 V and never gets there.
test compression-collector-limit {the input at which a collector passes 1.6 V, and a bound where none does} -body {
    set figs [cp::rapp_figures]
    set true [cp::input_for_tone $cp::strong [expr {0.4/1.5}]]
    list [format %.2f $true] \
        [expr {abs([dict get $figs pin_vce_max_high_dbm] - $true) < 0.3}] \
        [dict get $figs pin_vce_max_high_bound] \
        [format %.1f [dict get $figs pin_vce_max_low_dbm]] [dict get $figs pin_vce_max_low_bound]
} -result {-19.35 1 0 -10.0 1}

test compression-collector-limit-first {a collector past 1.6 V at the first level: an upper bound} -body {
    set dir [cp::folder collector_first]
    cp::make $dir high -vdc 1.65 {*}[cp::generator_options $cp::strong]
    cp::copy $dir low $cp::good_low
    set figs [cp::figures [cp::run $dir]]
    list [format %.1f [dict get $figs pin_vce_max_high_dbm]] [dict get $figs pin_vce_max_high_bound]
} -result {-40.0 -1}

test compression-collector-missing {compression.tcl fails on a record without the collector voltages} -body {
    set dir [cp::folder no_collectors]
    cp::make $dir high -vce 0 {*}[cp::generator_options $cp::strong]
    cp::copy $dir low $cp::good_low
    cp::fails [cp::run $dir] {compression_high.dat: no column vce_q2}
} -result {}

test compression-never {no compression up to the last level: a lower bound, flagged} -body {
    set dir [cp::folder never]
    cp::make $dir high {*}[cp::generator_options $cp::linear]
    cp::copy $dir low $cp::good_low
    cp::check [cp::figures [cp::run $dir]] [concat [cp::expected high $cp::linear] \
        ip1db_high_dbm point -10.0 op1db_high_dbm point 4.0]
} -result {}

test compression-one-range {-ranges high prints the high range and the back-off} -body {
    dict keys [cp::figures [cp::run $cp::dir_rapp -ranges high]]
} -result {ip1db_high_dbm ip1db_high_bound op1db_high_dbm gain0_high_db gain_max_high_db expansion_high_db levels_high vce_q2_high_v vce_q3_high_v vce_peak_high_v pin_vce_max_high_dbm pin_vce_max_high_bound pin_up_dbm pin_up_bound pin_up_res_db weak_above_up_high backoff_db}

test compression-low-range {-ranges low prints the low range alone, with no back-off or hysteresis} -body {
    dict keys [cp::figures [cp::run $cp::dir_rapp -ranges low]]
} -result {ip1db_low_dbm ip1db_low_bound op1db_low_dbm gain0_low_db gain_max_low_db expansion_low_db levels_low vce_q2_low_v vce_q3_low_v vce_peak_low_v pin_vce_max_low_dbm pin_vce_max_low_bound pin_down_dbm pin_down_bound pin_down_res_db weak_above_down_low}

# Five whole dwells and 0.7 ns of a sixth level, at 1 ns dwells measured
# over 0.3 ns: the levels to -32 dBm are all small-signal.
test compression-partial-dwell {whole dwells only, with -dwell and -window} -body {
    set dir [cp::folder partial]
    cp::make $dir high -levels 5 -extra 0.7e-9 -dwell 1e-9 -tau 30e-12 {*}[cp::generator_options $cp::strong]
    cp::make $dir low  -levels 5 -dwell 1e-9 -tau 30e-12 {*}[cp::generator_options $cp::weak]
    set figs [cp::figures [cp::run $dir -dwell 1e-9 -window 0.3e-9]]
    cp::check $figs [list levels_high exact 5 levels_low exact 5 \
        ip1db_high_bound exact 1 ip1db_high_dbm point -32.0 \
        gain0_high_db gain [cp::gain_at -40 $cp::strong] \
        gain_max_high_db gain [cp::gain_at -40 $cp::strong] \
        ip1db_low_bound exact 1 ip1db_low_dbm point -32.0]
} -result {}

# -----------------------------------------------------------------------------
# Comparator trip points
# -----------------------------------------------------------------------------
# The fine grid steps 0.5 dB from -34 to -26 dBm, except for one 1 dB step
# from -34 to -33 dBm, and 2 dB elsewhere. The comparator trips at -27.2 dBm
# in the high file and -33.3 dBm in the low file, so the high range reads
# weak at -27.5 and strong at -27 dBm (trip -27.25 dBm, resolution 0.25 dB)
# and the low range weak at -34 and strong at -33 dBm (trip -33.5 dBm,
# resolution 0.5 dB). The fitted inputs lie within 0.01 dB of the grid.

set cp::fine {-40 -38 -36 -34 -33 -32.5 -32 -31.5 -31 -30.5 -30 -29.5 -29 -28.5 -28
              -27.5 -27 -26.5 -26 -24 -22 -20 -18 -16 -14 -12 -10}

set cp::dir_trip [cp::folder trip]
cp::make $cp::dir_trip high -pins $cp::fine -trip -27.2 {*}[cp::generator_options $cp::strong]
cp::make $cp::dir_trip low  -pins $cp::fine -trip -33.3 {*}[cp::generator_options $cp::weak]

proc cp::ip1db {model pins} {
    lindex [expected high $model gain0 {1.2 0.5 1.5} $pins] 2
}

test compression-trip {known trip points in both ranges, with back-off and hysteresis} -body {
    cp::check [cp::figures [cp::run $cp::dir_trip]] [concat \
        [cp::expected high $cp::strong gain0 {1.2 0.5 1.5} $cp::fine] \
        [cp::expected low $cp::weak gain0 {1.2 0.5 1.5} $cp::fine] [list \
        pin_up_dbm point -27.25 pin_up_bound exact 0 pin_up_res_db point 0.25 \
        weak_above_up_high exact 0 \
        pin_down_dbm point -33.5 pin_down_bound exact 0 pin_down_res_db point 0.5 \
        weak_above_down_low exact 0 \
        backoff_db point [expr {[cp::ip1db $cp::strong $cp::fine] + 27.25}] \
        hysteresis_db point 6.25]]
} -result {}

test compression-trip-swapped {the two files swapped: the trips, back-off and hysteresis follow} -body {
    set dir [cp::folder trip_swapped]
    cp::copy $dir high [file join $cp::dir_trip compression_low.dat]
    cp::copy $dir low  [file join $cp::dir_trip compression_high.dat]
    cp::check [cp::figures [cp::run $dir]] [list \
        pin_up_dbm point -33.5 pin_down_dbm point -27.25 \
        backoff_db point [expr {[cp::ip1db $cp::weak $cp::fine] + 33.5}] \
        hysteresis_db point -6.25]
} -result {}

# On the default grid the trip at -27 dBm lies between -28 and -26 dBm.
foreach {name options expect} {
    plain          {}
        {pin_up_dbm point -27 pin_up_res_db point 1 weak_above_up_high exact 0}
    toggle-below   {-toggle 7}
        {pin_up_dbm point -28 pin_up_res_db point 2 weak_above_up_high exact 0}
    toggle-above   {-toggle 8}
        {pin_up_dbm point -26 pin_up_res_db point 2 weak_above_up_high exact 0}
    toggle-late    {-toggle 12}
        {pin_up_dbm point -27 pin_up_res_db point 1 weak_above_up_high exact 1}
    fold-back      {-weak {14 15}}
        {pin_up_dbm point -27 pin_up_res_db point 1 weak_above_up_high exact 2}
} {
    test compression-trip-$name "high-range trip on the default grid: $name" -body {
        set dir [cp::folder trip_$name]
        cp::make $dir high {*}$options {*}[cp::generator_options $cp::strong]
        cp::copy $dir low $cp::good_low
        cp::check [cp::figures [cp::run $dir]] [concat [list pin_up_bound exact 0] $expect]
    } -result {}
}

# A weak level exactly 1 dB above the trip counts. The grid steps 1 dB from
# -28 to -27 dBm and 0.5 dB on to -26.5 dBm, which reads weak.
test compression-trip-edge {a weak level at the trip plus 1 dB counts} -body {
    set pins {-40 -38 -36 -34 -32 -30 -28 -27 -26.5 -26 -24 -22 -20 -18 -16 -14}
    set dir [cp::folder trip_edge]
    cp::make $dir high -pins $pins -weak 9 {*}[cp::generator_options $cp::strong]
    cp::copy $dir low $cp::good_low
    cp::check [cp::figures [cp::run $dir]] [list pin_up_dbm point -27.5 weak_above_up_high exact 1]
} -result {}

proc cp::absent {figs names} {
    set bad {}
    foreach name $names {
        if {[dict exists $figs $name]} { lappend bad "$name = [dict get $figs $name], expected none" }
    }
    join $bad "; "
}

test compression-trip-none {strong never reads 1 in the high range: a lower bound, no figure from it} -body {
    set dir [cp::folder trip_none]
    cp::make $dir high -trip 0 {*}[cp::generator_options $cp::strong]
    cp::copy $dir low $cp::good_low
    set figs [cp::figures [cp::run $dir]]
    list [cp::check $figs {pin_up_dbm point -10 pin_up_bound exact 1 pin_down_bound exact 0}] \
        [cp::absent $figs {pin_up_res_db weak_above_up_high backoff_db hysteresis_db}]
} -result {{} {}}

test compression-trip-first {strong reads 1 from the first level in the low range: an upper bound} -body {
    set dir [cp::folder trip_first]
    cp::copy $dir high [file join $cp::dir_rapp compression_high.dat]
    cp::make $dir low -trip -50 -weak 12 {*}[cp::generator_options $cp::weak]
    set figs [cp::figures [cp::run $dir]]
    list [cp::check $figs [list pin_down_dbm point -40 pin_down_bound exact -1 \
            weak_above_down_low exact 1 pin_up_dbm point -27 pin_up_bound exact 0 \
            backoff_db point [expr {[cp::ip1db $cp::strong {}] + 27}]]] \
        [cp::absent $figs {pin_down_res_db hysteresis_db}]
} -result {{} {}}

test compression-trip-no-column {compression.tcl fails on a record without strong} -body {
    set dir [cp::folder no_strong]
    cp::make $dir high -strong 0 {*}[cp::generator_options $cp::strong]
    cp::copy $dir low $cp::good_low
    cp::fails [cp::run $dir] {compression_high.dat: no column strong}
} -result {}

# -----------------------------------------------------------------------------
# Failures on generated data
# -----------------------------------------------------------------------------

foreach {name generate pattern} {
    slow-rise      {-levels 6 -step 0.2}           {level 2 \(-39\.8[0-9]+ dBm\) rises 0\.20[0-9] dB from level 1, at least 0.25 dB needed}
    falling        {-levels 6 -pin0 -30 -step -2}  {level 2 \(-32\.0[0-9]+ dBm\) rises -(1\.99|2\.00)[0-9] dB from level 1}
    large-first    {-levels 6 -pin0 -24}           {level 1 is not small-signal}
    three-levels   {-levels 3 -extra 1.4e-9}       {holds 3 whole dwell\(s\) of 1.5e-09 s, at least 4 needed}
} {
    test compression-fails-$name "compression.tcl fails: $name" -body {
        set dir [cp::folder fails]
        cp::make $dir high {*}$generate {*}[cp::generator_options $cp::strong]
        cp::copy $dir low $cp::good_low
        cp::fails [cp::run $dir] $pattern
    } -result {}
}

foreach {name options pattern} {
    long-window    {-window 2e-9}       {window 2e-09 s does not fit in a dwell of 1.5e-09 s}
    few-cycles     {-window 1e-10}      {holds 2 cycle\(s\) of 2.8e\+10 Hz, at least 4 needed}
    bad-option     {-dwell abc}         {option -dwell needs a positive number}
    odd-options    {-dwell}             {usage}
    unknown-range  {-ranges mid}        {unknown range "mid"}
    twice-range    {-ranges {low low}}  {range low given twice}
    empty-ranges   {-ranges {}}         {needs a list of ranges}
} {
    test compression-option-$name "compression.tcl refuses $options" -body {
        cp::fails [cp::run $cp::dir_short {*}$options] $pattern
    } -result {}
}

# -----------------------------------------------------------------------------
# Failures on bad files
# -----------------------------------------------------------------------------

foreach {name file pattern} {
    empty        cp_empty.dat        {compression_high.dat: empty file}
    header-only  cp_header_only.dat  {compression_high.dat: header only}
    nonnumeric   cp_nonnumeric.dat   {line 5: "1.5362219e-O2" is not a number}
    short-row    cp_short_row.dat    {line 6: 2 fields, the header has 3}
    no-out       cp_no_out.dat       {compression_high.dat: no column v\(out\)}
} {
    test compression-bad-$name "compression.tcl fails on $file" -body {
        set dir [cp::folder bad]
        cp::copy $dir high [file join $cp::cases $file]
        cp::copy $dir low $cp::good_low
        cp::fails [cp::run $dir] $pattern
    } -result {}
}

test compression-bad-low {a bad low file fails after a good high file} -body {
    set dir [cp::folder bad_low]
    cp::copy $dir high [file join $cp::dir_rapp compression_high.dat]
    cp::copy $dir low [file join $cp::cases cp_short_row.dat]
    cp::fails [cp::run $dir] {compression_low.dat line 6: 2 fields}
} -result {}

test compression-missing {compression.tcl fails without compression_low.dat} -body {
    set dir [cp::folder missing]
    cp::copy $dir high [file join $cp::dir_rapp compression_high.dat]
    cp::fails [cp::run $dir] {compression_low.dat: no such file}
} -result {}

test compression-no-dir {compression.tcl fails without SIGNOFF_DIR} -body {
    cp::fails [cp::run ""] {^compression: SIGNOFF_DIR is not set$}
} -result {}

# -----------------------------------------------------------------------------

file delete -force $cp::tmp
cleanupTests
