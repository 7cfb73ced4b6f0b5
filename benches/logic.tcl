# =============================================================================
# logic.tcl   Range logic bench around the envelope model
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rf.tcl]

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

# Compiles and runs rtl/range_loop_tb.sv in dir and returns its log's path.
proc simulate {dir} {
    global root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            rf::fail "$tool is not on PATH"
        }
    }
    set image [file join $dir range_loop_tb.vvp]
    set log   [file join $dir logic.log]
    file delete $image $log

    set sources [list [file join $root model ka_driver.sv] \
                      [file join $root rtl range_ctrl.sv] \
                      [file join $root rtl range_loop_tb.sv]]
    set failed [catch {exec iverilog -g2012 -I [file join $root model] -I [file join $root rtl] -s range_loop_tb \
                           -o $image {*}$sources 2>@1} msg]
    set chan [open [file join $dir compile.log] w]
    puts $chan $msg
    close $chan
    if {$failed} {
        rf::fail "iverilog failed: [string trim $msg]"
    }

    if {[catch {exec vvp -n $image >& $log} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            rf::fail "could not run vvp: $msg"
        }
        set tail [lrange [split [string trim [rf::slurp $log]] \n] end-2 end]
        rf::fail "the testbench ended early with status [lindex $code 2]\
                  ([join [lmap line $tail {string trim $line}] {; }]), see $log"
    }
    return $log
}

# -----------------------------------------------------------------------------
# Log
# -----------------------------------------------------------------------------
# Every line is a check or the end line, which comes last. Checks named
# unknown-* belong to the reset test and give the count of unknown output
# samples; any other MISS is one failure. Returns a dict of logic_failures,
# reset_unknowns and missed (the names of the failed checks).

proc parse_log {text} {
    set failures 0
    set unknowns 0
    set checks   0
    set resets   0
    set missed   {}
    set end      ""
    foreach line [split [string trimright $text] \n] {
        set line [string trimright $line]
        if {$end ne ""} {
            rf::fail "line after the end line: \"$line\""
        }
        if {[regexp {^END logic_failures=([0-9]+) reset_unknowns=([0-9]+)$} $line \
                 end end_failures end_unknowns]} {
            continue
        }
        if {![regexp {^(ok|MISS) +([a-z0-9_-]+) +(\S+)(?: +\(want ([^()]+)\))?$} $line \
                  -> verdict name got want]
                || ($verdict eq "MISS") != ($want ne "")} {
            rf::fail "unexpected line \"$line\""
        }
        if {$verdict eq "MISS"} {
            lappend missed $name
        }

        if {[string match unknown-* $name]} {
            if {![string is digit -strict $got] || ($verdict eq "ok") != ($got == 0)} {
                rf::fail "unexpected line \"$line\""
            }
            incr unknowns $got
            incr resets
        } else {
            incr checks
            if {$verdict eq "MISS"} { incr failures }
        }
    }

    if {$end eq ""} {
        rf::fail "the testbench ended without its end line"
    }
    if {$checks == 0 || $resets == 0} {
        rf::fail "$checks logic checks and $resets reset checks in the log"
    }
    if {$failures != $end_failures || $unknowns != $end_unknowns} {
        rf::fail "the end line gives $end_failures failures and $end_unknowns unknowns,\
                  the checks $failures and $unknowns"
    }
    dict create logic_failures $failures reset_unknowns $unknowns missed $missed
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rf::run logic {
        set result [parse_log [rf::slurp [simulate [rf::work_folder [file join $root build logic]]]]]
        foreach name [dict get $result missed] {
            puts stderr "logic: MISS $name"
        }
        rf::figure logic_failures [dict get $result logic_failures]
        rf::figure reset_unknowns [dict get $result reset_unknowns]
    }
}
