# =============================================================================
# stage.tcl   Per-stage AM-AM and AM-PM tables at 28 GHz
# =============================================================================

source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval stage {
    variable f0          28e9
    variable dwell       0.75e-9
    variable window      0.25e-9
    variable ppc         64
    variable min_levels  4
    variable guard       5e-12
    variable compression 1.0
    variable ranges      {high low}

    # drive, input node and output node of each stage's record; stage 1's
    # input is the incident wave (stage::incident), so it has no node
    variable ports {
        1 {drive v(src)      node {}         output v(xdut.m1) vce vce1}
        2 {drive i(vprobe2)  node v(xdut.m1) output v(xdut.m2) vce vce2}
        3 {drive i(vprobe3)  node v(xdut.m2) output v(out)     vce vce3}
    }
}

# -----------------------------------------------------------------------------
# Phasors of one record
# -----------------------------------------------------------------------------

# Returns one dict a level: the 28 GHz phasor {re im} of every column in
# names (cos reference, so A cos - B sin gives {A -B}), and vce, the greatest
# collector-emitter voltage of the stage in the window.
proc stage::levels {path names vce_name} {
    variable f0
    variable dwell
    variable window
    variable ppc
    variable min_levels
    variable guard

    set tbl  [rf::read_table $path]
    set time [rf::column $tbl time]
    set cols [lmap name [concat $names [list $vce_name]] {rf::column $tbl $name}]
    if {[catch {rf::drop_repeats $time {*}$cols} kept]} {
        rf::fail "$path: time: $kept"
    }
    set cols [lassign $kept time]
    rf::require_rows $time 2 $path

    # The drive steps at the first sample of the next level, so each window
    # ends a few samples short of it.
    set out {}
    foreach w [rf::dwell_windows $time $f0 $dwell $window $min_levels $path $guard] {
        lassign $w from ncyc
        set end [expr {$from + $ncyc/$f0}]
        set level {}
        foreach name $names col [lrange $cols 0 end-1] {
            set fit [rf::tone_fit $time $col $f0 $from $ncyc $ppc]
            dict set level $name [list [dict get $fit A] [expr {-[dict get $fit B]}]]
        }
        dict set level vce [rf::window_max $time [lindex $cols end] $from $end]
        lappend out $level
    }
    return $out
}

# incident wave at rfin in one level: half the source's open-circuit voltage
proc stage::incident {level} {
    lassign [dict get $level v(src)] re im
    list [expr {0.5*$re}] [expr {0.5*$im}]
}

proc stage::degrees {z} {
    lassign $z re im
    expr {atan2($im, $re)*180.0/acos(-1.0)}
}

# -----------------------------------------------------------------------------
# Node impedance
# -----------------------------------------------------------------------------

# Small-signal impedance of the node ahead of stage 2 or 3: its voltage over
# the injected current in the first level of that stage's record.
proc stage::node_impedance {levels drive node what} {
    set first [lindex $levels 0]
    set current [dict get $first $drive]
    if {!([rf::cabs $current] > 0)} {
        rf::fail "$what: no 28 GHz current in $drive"
    }
    rf::cdiv [dict get $first $node] $current
}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

# Rows {input output phase_deg vce} of stage k in one range. Stage 1's input
# is the incident wave at rfin, half the source's open-circuit voltage.
# Between stages the signal is a node voltage over that node's small-signal
# impedance, a current that telescopes: stage 2 runs from v(m1)/z1 to
# v(m2)/z2 and stage 3 from v(m2)/z2 to the voltage at rfout. The injected
# current is not used as the input, because the next stage's own input
# compression would then be counted in both stages.
proc stage::rows {k levels impedances what} {
    variable ports
    set rows {}
    set n 0
    foreach level $levels {
        incr n
        if {$k == 1} {
            set in [incident $level]
        } else {
            set in [rf::cdiv [dict get $level [dict get $ports $k node]] [lindex $impedances $k-2]]
        }
        set out [dict get $level [dict get $ports $k output]]
        if {$k < 3} { set out [rf::cdiv $out [lindex $impedances $k-1]] }
        if {!([rf::cabs $in] > 0)} { rf::fail "$what: no 28 GHz drive at level $n" }
        if {!([rf::cabs $out] > 0)} { rf::fail "$what: no 28 GHz output at level $n" }
        set gain [rf::cdiv $out $in]
        lappend rows [list [rf::cabs $in] [rf::cabs $out] [degrees $gain] [dict get $level vce]]
    }
    return $rows
}

proc stage::write_table {path k range corner rows} {
    set chan [open $path w]
    puts $chan "# stage $k, $range range, $corner: 28 GHz fundamental at each drive level"
    puts $chan "# written by meas/stage.tcl from the stage bench (benches/stage.sp)"
    puts $chan [format "%-6s %-14s %-14s %-11s %s" level input output phase_deg vce_peak_v]
    set n 0
    foreach row $rows {
        lassign $row in out phase vce
        puts $chan [format "%-6d %-14.6e %-14.6e %-11.4f %.4f" [incr n] $in $out $phase $vce]
    }
    close $chan
}

# Figures of one table: the greatest expansion, whether the stage's own
# 1 dB point is only a bound, and the collector peak there.
proc stage::summary {rows} {
    variable compression
    set xs    [lmap row $rows {rf::db20 [lindex $row 0]}]
    set gains [lmap row $rows {rf::db20 [expr {[lindex $row 1]/[lindex $row 0]}]}]
    set vces  [lmap row $rows {lindex $row 3}]
    lassign [rf::compression_point $xs $gains $compression] x1db bound k frac
    dict create expansion_db [expr {[tcl::mathfunc::max {*}$gains] - [lindex $gains 0]}] \
        bound $bound vce_v [rf::between $vces $k $frac]
}

# {pin bound} of the chain from stage 1's record: available power at rfin
# (dBm) against the transducer gain 20 log |v(out) / a|
proc stage::chain_compression {levels} {
    variable compression
    set pins  {}
    set gains {}
    set n 0
    foreach level $levels {
        incr n
        set a [rf::cabs [incident $level]]
        set out [rf::cabs [dict get $level v(out)]]
        if {!($a > 0) || !($out > 0)} { rf::fail "chain: no 28 GHz tone at level $n of stage 1's record" }
        lappend pins  [rf::db10 [expr {$a*$a/100.0/1e-3}]]
        lappend gains [rf::db20 [expr {$out/$a}]]
    }
    lrange [rf::compression_point $pins $gains $compression] 0 1
}

# -----------------------------------------------------------------------------
# Whole measurement
# -----------------------------------------------------------------------------

# dir holds stage1/, stage2/ and stage3/, each with stage_high.dat and
# stage_low.dat. Writes stageK_RANGE.tbl into dir and returns the figures as
# a flat list of name value.
proc stage::measure {dir corner} {
    variable ports
    variable ranges
    set names {v(src) i(vprobe2) i(vprobe3) v(xdut.m1) v(xdut.m2) v(out)}

    foreach k {1 2 3} {
        foreach range $ranges {
            set path [file join $dir stage$k stage_$range.dat]
            set record($k,$range) [levels $path $names [dict get $ports $k vce]]
        }
    }

    set figures {}
    foreach range $ranges {
        foreach k {2 3} {
            set z([expr {$k - 1}]) [node_impedance $record($k,$range) [dict get $ports $k drive] \
                                        [dict get $ports $k node] "stage $k, $range"]
        }
        lappend figures node1_${range}_ohm [rf::cabs $z(1)] node2_${range}_ohm [rf::cabs $z(2)]

        foreach k {1 2 3} {
            set rows [rows $k $record($k,$range) [list $z(1) $z(2)] "stage $k, $range"]
            set table($k,$range) $rows
            write_table [file join $dir stage${k}_$range.tbl] $k $range $corner $rows

            # voltage gain from the stage's input node to the next
            set first [lindex $record($k,$range) 0]
            if {$k == 1} {
                set in [incident $first]
            } else {
                set in [dict get $first [dict get $ports $k node]]
            }
            set vgain [rf::db20 [rf::cabs [rf::cdiv [dict get $first [dict get $ports $k output]] $in]]]
            set tag stage${k}_$range
            lappend figures ${tag}_voltage_gain_db $vgain

            # Stage 1's law is fitted in the high range alone, and its
            # low-range record holds only the small-signal levels.
            if {$k == 1 && $range eq "low"} { continue }
            set s [summary $rows]
            lappend figures ${tag}_expansion_db [dict get $s expansion_db] \
                ${tag}_vce_peak_v   [dict get $s vce_v] \
                ${tag}_bound        [dict get $s bound]
        }
    }

    # Stage 1's high-range record is also the whole chain driven from rfin,
    # so its transducer gain gives the transistors' own input 1 dB point.
    lassign [chain_compression $record(1,high)] pin bound
    lappend figures chain_ip1db_high_dbm $pin chain_ip1db_high_bound $bound

    # Stage 1 is shared by both ranges: its small-signal output current in
    # the low range against the high range.
    set high [lindex $table(1,high) 0]
    set low  [lindex $table(1,low) 0]
    lappend figures stage1_shared_small_db [rf::db20 [expr {[lindex $low 1]/[lindex $high 1]}]]
    return $figures
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rf::run stage {
        if {[llength $argv] != 2} { rf::fail "usage: stage.tcl DIR CORNER" }
        lassign $argv dir corner
        foreach {name value} [stage::measure $dir $corner] {
            rf::figure $name $value
        }
    }
}
