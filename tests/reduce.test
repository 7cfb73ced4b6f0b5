# =============================================================================
# reduce.test   Tests of layout/reduce.tcl on small netlists
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::reduce_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable tmp   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        ka_reduce_test.[pid]]
    file delete -force $tmp
    file mkdir $tmp
}

# -----------------------------------------------------------------------------
# Running the script
# -----------------------------------------------------------------------------
# Returns {status output lines}, lines being the reduced netlist or empty.

proc reduce_test::run {source} {
    variable root
    variable tmp
    set target [file join $tmp [file rootname [file tail $source]].reduced.spice]
    file delete -force $target
    set status [catch {exec [info nameofexecutable] [file join $root layout reduce.tcl] $source $target 2>@1} output]
    set lines {}
    if {[file exists $target]} {
        set channel [open $target]
        set lines [split [read $channel] \n]
        close $channel
    }
    list $status $output $lines
}

proc reduce_test::devices {lines pattern} {
    lsearch -all -inline -regexp $lines $pattern
}

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

test reduce-fingers {three nmos fingers, drain and source swapped, become one device with ng=3} -body {
    lassign [reduce_test::run [file join $reduce_test::cases reduce_core.spice]] status output lines
    set nmos [reduce_test::devices $lines {sg13_lv_nmos}]
    list $status [llength $nmos] [regexp {w=3e-05 l=0.13u ng=3 ad=5.7e-12 as=5.7e-12} [lindex $nmos 0]]
} -result {0 1 1}

test reduce-single-finger {a single pmos finger keeps its width and gets ng=1} -body {
    lassign [reduce_test::run [file join $reduce_test::cases reduce_core.spice]] status output lines
    set pmos [reduce_test::devices $lines {sg13_lv_pmos}]
    list [llength $pmos] [regexp {^X3 vcc en a vcc sg13_lv_pmos w=3e-06 l=0.13u ng=1 } [lindex $pmos 0]]
} -result {1 1}

test reduce-dummies {shorted npn13g2 and rppd dummies go, the working ones stay} -body {
    lassign [reduce_test::run [file join $reduce_test::cases reduce_core.spice]] status output lines
    list [reduce_test::devices $lines {npn13g2}] [reduce_test::devices $lines {rppd}]
} -result {{{X4 a b emitter gnd npn13g2 nx=1}} {{X7 a b gnd rppd l=7.51u w=1u b=0}}}

test reduce-capacitors {every capacitor and MIM is kept as written} -body {
    lassign [reduce_test::run [file join $reduce_test::cases reduce_core.spice]] status output lines
    list [reduce_test::devices $lines {^Cw}] [reduce_test::devices $lines {cap_cmim}]
} -result {{{Cw0 a b 4.5e-16} {Cw1 emitter gnd 2.1e-15}} {{X8 a b cap_cmim l=8.11u w=8.11u}}}

test reduce-count {the script reports what it merged and dropped} -body {
    lassign [reduce_test::run [file join $reduce_test::cases reduce_core.spice]] status output lines
    string trim $output
} -result {reduce: 2 MOS from 4 fingers, 2 dummies dropped}

test reduce-garbled {an unreadable width stops the script with no netlist written} -body {
    lassign [reduce_test::run [file join $reduce_test::cases reduce_garbled.spice]] status output lines
    list $status [string match "*unread value 10x*" $output] [llength $lines]
} -result {1 1 0}

test reduce-missing {a missing extraction stops the script} -body {
    lassign [reduce_test::run [file join $reduce_test::cases no_such_netlist.spice]] status output lines
    list $status [llength $lines]
} -result {1 0}

file delete -force $reduce_test::tmp
cleanupTests
