# =============================================================================
# range_ctrl.test   Tests of the range logic in Icarus Verilog
# =============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval ::rc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rtl  [file join $root rtl]
    variable tmp  [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                       ka_range_ctrl_test.[pid]]
    file delete -force $tmp
    file mkdir $tmp
}

# -----------------------------------------------------------------------------
# Running Icarus
# -----------------------------------------------------------------------------
# A missing tool is an error, so every case that needs it fails instead of
# being skipped.

proc rc::require {tool} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on PATH"
    }
}

proc rc::compile {name sources} {
    variable tmp
    variable rtl
    require iverilog
    set image [file join $tmp $name.vvp]
    if {[catch {exec iverilog -g2012 -I $rtl -o $image {*}$sources 2>@1} msg]} {
        error "iverilog: $msg"
    }
    return $image
}

# Returns a dict: code, out (stdout and stderr of vvp).
proc rc::simulate {name sources} {
    set image [compile $name $sources]
    require vvp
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
proc rc::verdict {result} {
    set verdict ""
    foreach line [split [dict get $result out] \n] {
        if {[regexp {^(PASS|FAIL)\M} $line]} { set verdict $line }
    }
    return $verdict
}

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

test range-ctrl-tools {iverilog and vvp are on PATH} -body {
    rc::require iverilog
    rc::require vvp
} -result {}

# The d_cosim image holds the logic alone, with range_ctrl as its one root.
test range-ctrl-alone {range_ctrl.sv compiles alone with range_ctrl as its only root} -body {
    set image [rc::compile alone [list [file join $rc::rtl range_ctrl.sv]]]
    set fd [open $image]
    set text [read $fd]
    close $fd
    regexp -all -line {^S_\S+ .scope module, "(\w+)" "\w+"} $text -> top
    list [regexp -all -line {^S_\S+ .scope module,} $text] $top
} -result {1 range_ctrl}

test range-ctrl-testbench {range_ctrl_tb.sv passes every check} -body {
    set result [rc::simulate tb [list [file join $rc::rtl range_ctrl.sv] \
                                      [file join $rc::rtl range_ctrl_tb.sv]]]
    set misses [regexp -all -line {^MISS} [dict get $result out]]
    list [dict get $result code] [rc::verdict $result] $misses
} -result {0 PASS 0}

# -----------------------------------------------------------------------------

file delete -force $rc::tmp
cleanupTests
