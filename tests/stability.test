# =============================================================================
# stability.test   Tests of meas/stability.tcl on ideal networks
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::stability_test {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cases  [file join $root tests cases]
    variable tmp    [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                         ka_stability_test.[pid]]
    variable ranges {high low}
    variable nodes  {c1x m1 b2x c2x m2 b3x}
    variable simulated
    array set simulated {}
    file delete -force $tmp
    file mkdir $tmp
}

# =============================================================================
# Running the script
# =============================================================================

# Every case deck is simulated once, on one thread, and never two at a time.
proc stability_test::sim {deck} {
    variable simulated
    variable cases
    variable tmp
    if {[info exists simulated($deck)]} { return $simulated($deck) }
    set dir [file join $tmp spice]
    file mkdir $dir
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b [file join $cases $deck.cir] >& $deck.log} message]
    cd $here
    set data [file join $dir $deck.dat]
    if {![file exists $data]} {
        error "ngspice $deck.cir wrote no $deck.dat ($message)"
    }
    set simulated($deck) $data
}

proc stability_test::case {name} {
    variable cases
    file join $cases $name
}

# -----------------------------------------------------------------------------
# Sign-off folder
# -----------------------------------------------------------------------------
# Every one of the twelve files holds the stable tank unless placed otherwise.
# A place given the source "-" is left out.

proc stability_test::folder {name {placed {}}} {
    variable tmp
    variable ranges
    variable nodes
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir $dir
    foreach range $ranges {
        foreach node $nodes {
            set place ${range}_$node
            set source [expr {[dict exists $placed $place] ? [dict get $placed $place] : [sim st_tank]}]
            if {$source ne "-"} {
                file copy $source [file join $dir stability_$place.dat]
            }
        }
    }
    return $dir
}

# A copy of a table with its text changed by the command prefix edit, which
# takes and returns the list of lines.
proc stability_test::edited {source name edit} {
    variable tmp
    set chan [open $source]
    set lines [split [read -nonewline $chan] \n]
    close $chan
    set target [file join $tmp $name]
    set chan [open $target w]
    puts $chan [join [{*}$edit $lines] \n]
    close $chan
    return $target
}

proc stability_test::run {dir args} {
    variable root
    set out [file join $dir stdout.txt]
    set err [file join $dir stderr.txt]
    set here [pwd]
    cd $root
    set ::env(SIGNOFF_DIR) $dir
    set failed [catch {exec tclsh [file join meas stability.tcl] {*}$args > $out 2> $err} message options]
    cd $here
    unset ::env(SIGNOFF_DIR)
    set code 0
    if {$failed} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "could not run stability.tcl: $message"
        }
        set code [lindex $errorcode 2]
    }
    set chan [open $out]; set stdout [read -nonewline $chan]; close $chan
    set chan [open $err]; set stderr [read -nonewline $chan]; close $chan
    file delete $out $err
    dict create code $code out $stdout err $stderr
}

# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

proc stability_test::figures {result} {
    if {[dict get $result code] != 0} {
        error "exit [dict get $result code]: [dict get $result err]"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set figures {}
    foreach line [split [dict get $result out] \n] {
        if {![regexp "^(\[A-Za-z0-9_\]+) = ($number)\$" $line -> name value]} {
            error "not a figure line: \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

# expect holds {name kind value}: kind exact, rel (1e-3) or below.
proc stability_test::check {figures expect} {
    set bad {}
    foreach {name kind want} $expect {
        if {![dict exists $figures $name]} {
            lappend bad "$name missing"
            continue
        }
        set got [dict get $figures $name]
        switch $kind {
            exact { set ok [expr {$got == $want}] }
            rel   { set ok [expr {abs($got - $want) <= 1e-3*abs($want)}] }
            below { set ok [expr {$got < $want}] }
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
proc stability_test::fails {result pattern} {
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

# =============================================================================
# Networks by hand
# =============================================================================

namespace eval stability_test::complex {
    proc c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
    proc add {args} {
        set re 0.0; set im 0.0
        foreach a $args { lassign $a p q; set re [expr {$re + $p}]; set im [expr {$im + $q}] }
        c $re $im
    }
    proc inv {a} {
        lassign $a p q
        set d [expr {$p*$p + $q*$q}]
        c [expr {$p/$d}] [expr {-$q/$d}]
    }
    proc phase {a} {
        lassign $a p q
        set degrees [expr {atan2($q, $p)*180.0/acos(-1.0)}]
        expr {$degrees <= -180.0 ? $degrees + 360.0 : $degrees}
    }
}
namespace eval stability_test { namespace path ::stability_test::complex }

# admittances of R, L and C at angular frequency w
proc stability_test::yr {r}   { c [expr {1.0/$r}] }
proc stability_test::yl {w l} { c 0 [expr {-1.0/($w*$l)}] }
proc stability_test::yc {w c} { c 0 [expr {$w*$c}] }

proc stability_test::tank {w r l c} {
    inv [add [yr $r] [yl $w $l] [yc $w $c]]
}

# Z of the network of tests/cases/NAME.cir at f (Hz)
proc stability_test::impedance {name f} {
    set w [expr {2.0*acos(-1.0)*$f}]
    switch $name {
        st_tank     { tank $w 200 0.5e-9 0.2e-12 }
        st_tank_neg { tank $w -200 0.5e-9 0.2e-12 }
        st_pair_neg {
            add [inv [add [yr 50] [yc $w 50e-15]]] \
                [tank $w -150 2e-9 0.5e-12] [tank $w -150 0.3e-9 0.1e-12]
        }
        st_series_neg {
            add [tank $w -150 2e-9 0.5e-12] [tank $w -150 0.3e-9 0.1e-12]
        }
        st_lossy_neg {
            inv [add [yc $w 1.3e-12] [yr -10.5] [inv [c 10 [expr {$w*0.1e-9}]]]]
        }
        default { error "no network $name" }
    }
}

proc stability_test::frequencies {data} {
    set chan [open $data]
    set lines [lrange [split [read -nonewline $chan] \n] 1 end]
    close $chan
    lmap line $lines { lindex $line 0 }
}

# The informative figures expected of the networks placed (by deck name),
# the stable tank filling the other places: the least real part of Z over
# the simulated grid and where it lies, and the least phase at the last point.
proc stability_test::informative {decks} {
    set rez Inf
    set at {}
    set phase Inf
    foreach deck [lsort -unique [linsert $decks 0 st_tank]] {
        set grid [frequencies [sim $deck]]
        foreach f $grid {
            set re [lindex [impedance $deck $f] 0]
            if {$re < $rez} { set rez $re; set at $f }
        }
        set phase [expr {min($phase, [phase [impedance $deck [lindex $grid end]]])}]
    }
    list rez_min_ohm rel $rez rez_min_ghz rel [expr {$at/1e9}] phase_end_min_deg rel $phase
}

# Expected figures: the pairs counted by hand at the places given, 0 at the
# others, and the informative figures.
proc stability_test::expect {placed pairs unstable} {
    variable ranges
    variable nodes
    set expect {}
    foreach range $ranges {
        foreach node $nodes {
            set place ${range}_$node
            set want [expr {[dict exists $pairs $place] ? [dict get $pairs $place] : 0}]
            lappend expect pairs_$place exact $want
        }
    }
    lappend expect unstable_nodes exact $unstable
    concat $expect [informative [dict values $placed]]
}

# a case given as {place deck pairs ...}, with extra expectations if any
proc stability_test::mixed {name cases {extra {}}} {
    set placed {}; set decks {}; set pairs {}; set unstable 0
    foreach {place deck count} $cases {
        dict set placed $place [sim $deck]
        dict set decks  $place $deck
        dict set pairs  $place $count
        if {$count > 0} { incr unstable }
    }
    check [figures [run [folder $name $placed]]] [concat [expect $decks $pairs $unstable] $extra]
}

# =============================================================================
# Counts
# =============================================================================

test stability-names {the script prints exactly its figures, in order} -body {
    dict keys [stability_test::figures [stability_test::run [stability_test::folder names]]]
} -result {pairs_high_c1x pairs_high_m1 pairs_high_b2x pairs_high_c2x pairs_high_m2 pairs_high_b3x pairs_low_c1x pairs_low_m1 pairs_low_b2x pairs_low_c2x pairs_low_m2 pairs_low_b3x unstable_nodes phase_end_min_deg rez_min_ohm rez_min_ghz}

# Parallel RLC, 200 ohm, 0.5 nH, 0.2 pF: the phase falls from +90 to -90 deg
# through 15.9 GHz, and the real part is least at the first point.
test stability-stable {stable tank at every node: no pairs} -body {
    stability_test::mixed stable {}
} -result {}

# The same tank with -200 ohm has its poles at +12.5 Grad/s +- j 99.2 Grad/s
# and turns from +90 to +270 deg, one pair.
test stability-unstable-low-b3x {negative-G tank at low b3x: one pair there} -body {
    stability_test::mixed unstable_low_b3x {low_b3x st_tank_neg 1}
} -result {}

test stability-unstable-high-c1x {negative-G tank at high c1x: one pair there} -body {
    stability_test::mixed unstable_high_c1x {high_c1x st_tank_neg 1}
} -result {}

# Two -150 ohm tanks in series (2 nH, 0.5 pF at 5.0 GHz and 0.3 nH, 0.1 pF at
# 29.1 GHz) behind 50 ohm in parallel with 50 fF. Poles: the tanks' pairs at
# +6.67 +- j30.9 and +33.3 +- j179.5 Grad/s, and -400 Grad/s for the RC.
# Zeros, the natural frequencies with the node shorted: -30.0 +- j130.8 and
# -15.8 +- j30.1 Grad/s, so the shorted circuit is stable and the count is 2.
# A tank at low c1x as well gives two unstable nodes, not three.
test stability-two-pairs {two negative-G tanks behind an RC at high m2: two pairs} -body {
    stability_test::mixed two_pairs {high_m2 st_pair_neg 2 low_c1x st_tank_neg 1}
} -result {}

# Without the RC the tanks form a loop when the node is shorted, with
# net conductance -1/75 S: zeros at +11.1 +- j79.2 Grad/s. The phase turns
# by two pole pairs less one zero pair. A positive count still proves the
# node unstable.
test stability-series-shorted-unstable {two negative-G tanks in series, no RC: one net pair} -body {
    stability_test::mixed series {low_m1 st_series_neg 1}
} -result {}

# 1.3 pF, -10.5 ohm and 10 ohm + 0.1 nH in parallel. Poles are the roots of
#   1.3e-22 s^2 + 3.476e-12 s + 0.04762
# (C Ll, C Rl + Ll/Rneg, 1 + Rl/Rneg), all coefficients positive, so both lie
# in the left half plane (-13.4 +- j13.7 Grad/s). The one zero, at
# -Rl/Ll = -100 Grad/s, is stable too. Re Z < 0 above 3.56 GHz, where
# Rl/(Rl^2 + (w Ll)^2) drops below 1/10.5 S.
test stability-negative-re {stable node with negative real part: no pairs} -body {
    stability_test::mixed negative_re {low_m1 st_lossy_neg 0 high_b2x st_lossy_neg 0} {rez_min_ohm below 0}
} -result {}

test stability-options {-nodes and -ranges choose the files} -body {
    set dir [stability_test::folder options [list high_m1 [stability_test::sim st_tank_neg]]]
    foreach place {high_c1x high_b2x high_c2x high_m2 low_c1x low_b2x low_c2x low_m2} {
        file delete [file join $dir stability_$place.dat]
    }
    set figures [stability_test::figures [stability_test::run $dir -ranges {low high} -nodes {b3x m1}]]
    list [dict keys $figures] [stability_test::check $figures [concat {
        pairs_low_b3x exact 0 pairs_low_m1 exact 0 pairs_high_b3x exact 0 pairs_high_m1 exact 1
        unstable_nodes exact 1} [stability_test::informative st_tank_neg]]]
} -result {{pairs_low_b3x pairs_low_m1 pairs_high_b3x pairs_high_m1 unstable_nodes phase_end_min_deg rez_min_ohm rez_min_ghz} {}}

# =============================================================================
# Safeguards
# =============================================================================

# Q 10 at 10 points a decade: ngspice puts points at 14.88 and 18.80 GHz about
# the 15.92 GHz resonance, 127 deg apart.
test stability-coarse {a high-Q tank on 10 points a decade} -body {
    stability_test::fails [stability_test::run [stability_test::folder coarse \
        [list high_m2 [stability_test::sim st_coarse]]]] \
        {stability_high_m2\.dat: the phase at node m2 \(high range\) steps by -126\.9 deg between 14\.88 and 18\.8 GHz}
} -result {}

# At 5 GHz the tank is still inductive: atan(2 Q sinh(ln(15.92/5))) = 85.0 deg.
test stability-short-sweep {a sweep that stops at 5 GHz} -body {
    stability_test::fails [stability_test::run [stability_test::folder short_sweep \
        [list low_c2x [stability_test::sim st_short_sweep]]]] \
        {stability_low_c2x\.dat: the phase at the last point \(5 GHz\) is 85\.0 deg, not within 45 deg of -90}
} -result {}

test stability-late-start {a sweep that starts at 2 GHz} -body {
    stability_test::fails [stability_test::run [stability_test::folder late_start \
        [list high_b2x [stability_test::sim st_late_start]]]] \
        {stability_high_b2x\.dat: the sweep starts at 2 GHz, above 1 GHz}
} -result {}

test stability-few-points {27 points from 1 to 500 GHz} -body {
    stability_test::fails [stability_test::run [stability_test::folder few_points \
        [list low_m2 [stability_test::sim st_rc_few]]]] \
        {stability_low_m2\.dat: 27 point\(s\), at least 50 needed}
} -result {}

# The lossy negative-resistance node in series with (1 ohm + 0.5 nH),
# 0.1 pF and 200 ohm in parallel. Poles: -13.4 +- j13.7 and -26.0 +- j139.4
# Grad/s. Zeros: +6.50 +- j53.0 Grad/s (an 8.4 GHz oscillation with the node
# shorted) and -50.5 Grad/s, so the phase turns by -360 deg.
test stability-negative-count {a node whose shorted circuit is unstable} -body {
    stability_test::fails [stability_test::run [stability_test::folder negative_count \
        [list high_m1 [stability_test::sim st_shorted_neg]]]] \
        {stability_high_m1\.dat: the phase turns by -360 deg, so the circuit with node m1 shorted is itself unstable}
} -result {}

proc stability_test::zero_row {lines} {
    lset lines 100 " [lindex [lindex $lines 100] 0]  0.0000000e+00  0.0000000e+00"
    return $lines
}
proc stability_test::huge_row {lines} {
    lset lines 100 " [lindex [lindex $lines 100] 0]  1.5000000e+308  1.5000000e+308"
    return $lines
}
proc stability_test::swap_rows {lines} {
    set row [lindex $lines 50]
    lset lines 50 [lindex $lines 51]
    lset lines 51 $row
    return $lines
}
proc stability_test::real_z {lines} {
    lmap line $lines { lrange $line 0 1 }
}

foreach {name edit pattern} {
    zero-z      zero_row   {: \|z\| is 0\.0 at ROW GHz}
    huge-z      huge_row   {: \|z\| is Inf at ROW GHz}
    falling     swap_rows  {: frequency does not rise strictly \(point 51:}
    real-z      real_z     {: z has 1 column\(s\), a complex vector has two}
} {
    test stability-edited-$name "stability.tcl fails on the stable tank with $edit" -body {
        set tank [stability_test::sim st_tank]
        set row_ghz [format %.4g [expr {[lindex [stability_test::frequencies $tank] 99]/1e9}]]
        set data [stability_test::edited $tank $name.dat stability_test::$edit]
        stability_test::fails [stability_test::run [stability_test::folder edited [list low_b2x $data]]] \
            "stability_low_b2x\\.dat[string map [list ROW $row_ghz] $pattern]"
    } -result {}
}

# bad files in the first and the last place read
foreach {name file pattern} {
    empty        st_empty.dat        {: empty file}
    header-only  st_header_only.dat  {: header only, no data rows}
    nonnumeric   st_nonnumeric.dat   { line 3: "nan" is not a number}
    short-row    st_short_row.dat    { line 3: 2 fields, the header has 3}
} {
    foreach place {high_c1x low_b3x} {
        test stability-bad-$name-$place "stability.tcl fails on $file as $place" -body {
            stability_test::fails [stability_test::run [stability_test::folder bad \
                [list $place [stability_test::case $file]]]] "stability_$place\\.dat$pattern"
        } -result {}
    }
}

foreach place {high_c1x low_m2} {
    test stability-missing-$place "stability.tcl fails without stability_$place.dat" -body {
        stability_test::fails [stability_test::run [stability_test::folder missing [list $place -]]] \
            "stability_$place\\.dat: no such file"
    } -result {}
}

test stability-missing-listed {a node given by -nodes must have its files} -body {
    stability_test::fails [stability_test::run [stability_test::folder listed] -nodes {m1 m3}] \
        {stability_high_m3\.dat: no such file}
} -result {}

foreach {name arguments pattern} {
    unknown    {-node m1}               {unknown option -node \(known: -nodes, -ranges\)}
    alone      {-nodes}                 {usage: options are -nodes, -ranges, each with a value}
    empty      {-nodes {}}              {option -nodes needs a list of names}
    bad-name   {-ranges {high lo-w}}    {option -ranges: "lo-w" is not a name}
    twice      {-nodes {m1 b3x m1}}     {option -nodes lists a name twice}
    unbalanced {-nodes "m1 \{"}         {option -nodes needs a list of names}
} {
    test stability-option-$name "stability.tcl refuses $arguments" -body {
        stability_test::fails [stability_test::run [stability_test::folder option] {*}$arguments] $pattern
    } -result {}
}

test stability-no-signoff-dir {stability.tcl fails when SIGNOFF_DIR is unset} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    set here [pwd]
    cd $stability_test::root
    set code [catch {exec tclsh meas/stability.tcl 2>@1} message]
    cd $here
    list $code [string match "*SIGNOFF_DIR is not set*" $message]
} -result {1 1}

# =============================================================================

file delete -force $stability_test::tmp
cleanupTests
