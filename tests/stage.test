# =============================================================================
# stage.test   Tests of meas/stage.tcl on generated stage records
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::st {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        ka_stage_test.[pid]]
    file delete -force $tmp
    file mkdir $tmp
}

# -----------------------------------------------------------------------------
# Running the script
# -----------------------------------------------------------------------------

# st::make name ?-option value ...? -- a folder of records by stage_make.tcl
proc st::make {name args} {
    variable cases
    variable tmp
    set dir [file join $tmp $name]
    file delete -force $dir
    exec tclsh [file join $cases stage_make.tcl] $dir {*}$args
    return $dir
}

# Returns a dict: code, figures (name value), err.
proc st::run {dir} {
    variable root
    set failed [catch {
        exec tclsh [file join $root meas stage.tcl] $dir tt 2> [file join $dir stderr.txt]
    } out]
    set chan [open [file join $dir stderr.txt] r]
    set err [string trim [read $chan]]
    close $chan
    set figures {}
    if {!$failed} {
        foreach line [split $out \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
    }
    dict create code $failed figures $figures err $err
}

proc st::figure {result name} {
    if {[dict get $result code]} {
        error "stage.tcl failed: [dict get $result err]"
    }
    dict get $result figures $name
}

# rows of a written table, as lists {level input output phase vce}
proc st::table {dir name} {
    set chan [open [file join $dir $name.tbl] r]
    set rows {}
    foreach line [split [read $chan] \n] {
        if {[regexp {^\s*[0-9]} $line]} { lappend rows $line }
    }
    close $chan
    return $rows
}

proc st::near {a b tol} { expr {abs($a - $b) <= $tol} }
proc st::db {x} { expr {20.0*log10($x)} }

# -----------------------------------------------------------------------------
# Known chain
# -----------------------------------------------------------------------------
# Defaults: z1 = 100 ohm and z2 = 40 ohm at -20 degrees, g1 = 0.01 S,
# g2 = 3, g3 = 20 ohm at 30 degrees, and the low range at 1, 0.5 and 0.8
# of the stage gains.

set st::known [st::make known]
set st::result [st::run $st::known]

test stage-node-impedance {the node impedances are the injected current's answer} -body {
    list [st::near [st::figure $st::result node1_high_ohm] 100 0.01] \
         [st::near [st::figure $st::result node2_low_ohm] 40 0.005]
} -result {1 1}

test stage-table-gains {each table's output over input is the stage gain in its own units} -body {
    set out {}
    foreach {name gain} {stage1_high 0.01 stage2_high 3 stage3_high 20 stage2_low 1.5 stage3_low 16} {
        set row [lindex [st::table $st::known $name] 0]
        lappend out [st::near [st::db [expr {[lindex $row 2]/[lindex $row 1]}]] [st::db $gain] 0.002]
    }
    set out
} -result {1 1 1 1 1}

test stage-table-phase {the phase is the output's lead over the input} -body {
    lmap name {stage1_high stage2_low stage3_high} {
        st::near [lindex [st::table $st::known $name] 0 3] 30 0.01
    }
} -result {1 1 1}

test stage-voltage-gains {voltage gains run node to node} -body {
    list [st::near [st::figure $st::result stage1_high_voltage_gain_db] 0 0.002] \
         [st::near [st::figure $st::result stage2_high_voltage_gain_db] [st::db 1.2] 0.002] \
         [st::near [st::figure $st::result stage3_high_voltage_gain_db] [st::db 0.5] 0.002] \
         [st::near [st::figure $st::result stage2_low_voltage_gain_db] [st::db 0.6] 0.002]
} -result {1 1 1 1}

test stage-linear-bound {a linear stage reports its 1 dB point as a bound} -body {
    list [st::figure $st::result stage3_high_bound] \
         [st::near [st::figure $st::result stage3_high_expansion_db] 0 0.002]
} -result {1 1}

# -----------------------------------------------------------------------------
# Factor of 2 and swapped sign
# -----------------------------------------------------------------------------

test stage-factor-two {stage 3 at twice the gain reads 6.02 dB more} -body {
    set dir [st::make double -g3 40]
    st::run $dir
    set row [lindex [st::table $dir stage3_high] 0]
    st::near [st::db [expr {[lindex $row 2]/[lindex $row 1]}]] [st::db 40] 0.002
} -result 1

test stage-phase-sign {a lag reads as a negative phase} -body {
    set dir [st::make lag -gdeg -30]
    st::run $dir
    lmap name {stage1_high stage2_high stage3_low} {
        st::near [lindex [st::table $dir $name] 0 3] -30 0.01
    }
} -result {1 1 1}

test stage-impedance-angle {the node's angle leaves the Norton current's phase unchanged} -body {
    set dir [st::make angle -zdeg 45]
    st::run $dir
    list [st::near [lindex [st::table $dir stage2_high] 0 3] 30 0.01] \
         [st::near [lindex [st::table $dir stage1_high] 0 3] 30 0.01]
} -result {1 1}

test stage-input-node {a stage's input is its node voltage, not the injected current} -body {
    set dir [st::make squash -squash2 0.5]
    set result [st::run $dir]
    set rows [st::table $dir stage2_high]
    set last [lindex $rows end]
    set first [lindex $rows 0]
    list [st::near [expr {[lindex $last 1]/[lindex $first 1]}] [expr {0.5*pow(10, 0.4)}] 1e-3] \
         [st::near [st::db [expr {[lindex $last 2]/[lindex $last 1]}]] [st::db 3] 0.002] \
         [st::figure $result stage2_high_bound]
} -result {1 1 1}

# -----------------------------------------------------------------------------
# Compression point and the shared stage
# -----------------------------------------------------------------------------

test stage-compression-peak {the collector peak is read between the levels around the 1 dB point} -body {
    set dir [st::make drop -drop3 2]
    set result [st::run $dir]
    set rows [st::table $dir stage3_high]
    set peak [expr {0.5*([lindex $rows 3 4] + [lindex $rows 4 4])}]
    list [st::figure $result stage3_high_bound] \
         [st::near [st::figure $result stage3_high_vce_peak_v] $peak 0.0005]
} -result {0 1}

test stage-chain-point {the chain's 1 dB point from stage 1's record} -body {
    set dir [st::make chain -dropchain 2]
    set result [st::run $dir]
    # 1 dB down halfway from the fourth level to the fifth
    set a1 [expr {0.02*pow(10, 0.3)}]
    set pin [expr {10*log10($a1*$a1/100.0/1e-3) + 1.0}]
    list [st::near [st::figure $result chain_ip1db_high_dbm] $pin 0.05] \
         [st::figure $result chain_ip1db_high_bound]
} -result {1 0}

test stage-shared-small {stage 1's low-range current against the high range} -body {
    set dir [st::make shared -low1 0.9]
    st::near [st::figure [st::run $dir] stage1_shared_small_db] [st::db 0.9] 0.002
} -result 1

# -----------------------------------------------------------------------------
# Bad records
# -----------------------------------------------------------------------------

test stage-missing-record {a missing record fails and names it} -body {
    set dir [st::make missing]
    file delete [file join $dir stage2 stage_low.dat]
    set result [st::run $dir]
    list [dict get $result code] [string match "*stage2/stage_low.dat*" [dict get $result err]]
} -result {1 1}

test stage-garbled-record {a non-numeric value fails} -body {
    set dir [st::make garbled]
    set path [file join $dir stage3 stage_high.dat]
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    lset lines 100 [string map {e-0 x-0} [lindex $lines 100]]
    set chan [open $path w]
    puts -nonewline $chan [join $lines \n]
    close $chan
    set result [st::run $dir]
    list [dict get $result code] [string match "*not a number*" [dict get $result err]]
} -result {1 1}

test stage-few-levels {a record of three levels fails} -body {
    set result [st::run [st::make few -levels 3]]
    list [dict get $result code] [string match "*at least 4 needed*" [dict get $result err]]
} -result {1 1}

test stage-no-drive {a record without drive fails} -body {
    set result [st::run [st::make silent -drive3 0]]
    list [dict get $result code] [string match "*no 28 GHz*" [dict get $result err]]
} -result {1 1}

file delete -force $st::tmp
cleanupTests
