# =============================================================================
# model.test   Tests of the ka_driver envelope model in Icarus Verilog
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# off unless asked for: tclsh tests/model.test -constraints knownMiss
if {"knownMiss" ni [configure -constraints]} { testConstraint knownMiss 0 }

namespace eval ::md {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable model  [file join $root model]
    variable faults [file join $root tests faults]
    variable tmp    [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                         ka_model_test.[pid]]
    file delete -force $tmp
    file mkdir $tmp
}
source [file join $md::root model fit.tcl]

# -----------------------------------------------------------------------------
# Running Icarus
# -----------------------------------------------------------------------------
# A missing tool is an error, so every case that needs it fails instead of
# being skipped.

proc md::require {tool} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on PATH"
    }
}

# Returns a dict: code, out (stdout and stderr of vvp).
proc md::simulate {name include sources} {
    variable tmp
    require iverilog
    require vvp
    set image [file join $tmp $name.vvp]
    variable root
    set flags [list -g2012 -I [file join $root model]]
    if {$include ne ""} { lappend flags -I $include }
    if {[catch {exec iverilog {*}$flags -o $image {*}$sources 2>@1} msg]} {
        error "iverilog: $msg"
    }
    set code 0
    if {[catch {exec vvp -n $image 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "could not run vvp: $out" }
        set code [lindex $ec 2]
        regsub {\nchild process exited abnormally$} $out "" out
    }
    dict create code $code out $out
}

# the testbench's verdict: its last line that starts with PASS or FAIL
proc md::verdict {result} {
    set verdict ""
    foreach line [split [dict get $result out] \n] {
        if {[regexp {^(PASS|FAIL)\M} $line]} { set verdict $line }
    }
    return $verdict
}

# a copy of the model with one fault patch applied
proc md::faulty_model {patch} {
    variable root
    variable faults
    variable tmp
    require patch
    set dir [file join $tmp [file rootname $patch]]
    file delete -force $dir
    file mkdir [file join $dir model]
    file copy [file join $root model ka_driver.sv] [file join $dir model ka_driver.sv]
    exec patch -s -p1 -d $dir -i [file join $faults $patch]
    file join $dir model ka_driver.sv
}

# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

test model-tools {iverilog and vvp are on PATH} -body {
    md::require iverilog
    md::require vvp
} -result {}

test model-testbench {ka_driver_tb.sv passes on the model} -body {
    set result [md::simulate tb "" [list [file join $md::model ka_driver.sv] \
                                         [file join $md::model ka_driver_tb.sv]]]
    list [dict get $result code] [md::verdict $result]
} -result {0 PASS}

test model-fault-stage3-gain {ka_driver_tb.sv fails on the model with stage 3's high-range gain doubled} -body {
    set faulty [md::faulty_model model_stage3_gain_doubled.patch]
    set result [md::simulate fault "" [list $faulty [file join $md::model ka_driver_tb.sv]]]
    set verdict [md::verdict $result]
    list [expr {[dict get $result code] != 0}] [regexp {^FAIL .*high-gain-db} $verdict]
} -result {1 1}

# -----------------------------------------------------------------------------
# Sweep bench
# -----------------------------------------------------------------------------
# Linear stages with known gains and phases, written by fit::write_params.
# The chain's power gain is 20 log10 of the product of the three gains.

proc md::linear_stage {gain phase} {
    dict create gain $gain phase_deg $phase sat 1e6 smooth 2.0 expand 1.0 expand_at 1.0 \
        pm_expand_deg 0.0 pm_sat_deg 0.0 resid_db 0.0 resid_deg 0.0 levels 14 judged 12 \
        in1db 1.0 in1db_bound 1
}

proc md::sweep {} {
    variable model
    variable tmp
    set fits [dict create \
        1      [linear_stage 0.1 30.0] \
        2_high [linear_stage 10.0 -20.0] \
        2_low  [linear_stage 2.0 40.0] \
        3_high [linear_stage 50.0 0.0] \
        3_low  [linear_stage 25.0 -5.0]]
    fit::write_params [file join $tmp ka_driver_params.svh] $fits
    simulate sweep $tmp [list [file join $model ka_driver.sv] [file join $model sweep.sv]]
}

test model-sweep-lines {sweep.sv prints 1201 steps a range, high first, each in the set format} -body {
    set result [md::sweep]
    set lines [split [dict get $result out] \n]
    set number {-?[0-9]+\.[0-9]{6}}
    set bad [lsearch -all -inline -not -regexp $lines "^sweep (high|low) $number $number $number\$"]
    set first [lindex $lines 0]
    set last [lindex $lines end]
    list [dict get $result code] [llength $lines] $bad [lrange $first 0 2] [lrange $last 0 2]
} -result {0 2402 {} {sweep high -50.000000} {sweep low 10.000000}}

test model-sweep-gain {sweep.sv reads the parameter file: gain and phase of each range} -body {
    set bad {}
    foreach line [split [dict get [md::sweep] out] \n] {
        lassign $line - range pin pout phase
        if {$range eq "high"} {
            set gain [expr {20.0*log10(0.1*10.0*50.0)}]
            set want 10.0
        } else {
            set gain [expr {20.0*log10(0.1*2.0*25.0)}]
            set want 65.0
        }
        if {abs($pout - $pin - $gain) > 1e-5 || abs($phase - $want) > 1e-5} {
            lappend bad $line
        }
    }
    lrange $bad 0 4
} -result {}

# -----------------------------------------------------------------------------

file delete -force $md::tmp
cleanupTests
