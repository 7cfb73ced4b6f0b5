# =============================================================================
# flow.tcl   range_ctrl through the kit's OpenROAD flow
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rf.tcl]

namespace eval flow {
    variable design   range_ctrl
    variable platform ihp-sg13g2
    variable corners  {slow fast}
}

# =============================================================================
# Report readers
# =============================================================================

# The reports print nan or inf for a quantity that could not be computed.
proc flow::number {value what} {
    if {![rf::finite $value]} {
        rf::fail "$what is not a number ($value)"
    }
    return $value
}

# A metrics file holds one "key": number pair a line. The route's antenna
# check runs after each repair and once more at the end, and each run writes
# its keys again, so the last entry of a key counts, as in a JSON reader.
proc flow::metric {path key} {
    set text [rf::slurp $path]
    set pattern "\"[regsub -all {[][\\.^$*+?(){}|]} $key {\\&}]\"\\s*:\\s*(\[^,\\s\}\]+)"
    set values [regexp -all -inline -- $pattern $text]
    if {[llength $values] == 0} {
        rf::fail "no $key in $path"
    }
    number [lindex $values end] "$key in $path"
}

# Total power of one corner, mW, from the report_power section of the final
# report, where each corner's table follows a line "Corner: NAME". The Total
# row holds internal, switching, leakage and total power in W.
proc flow::power_mw {path corner} {
    set section 0
    set current ""
    foreach line [split [rf::slurp $path] \n] {
        if {[regexp {^\S+ report_power$} $line]} {
            set section 1
        } elseif {$section && [regexp {^=+$} $line]} {
            break
        } elseif {$section && [regexp {^Corner: (\S+)$} $line -> name]} {
            set current $name
        } elseif {$section && $current eq $corner && [regexp {^Total\s} $line]} {
            set fields [lrange [regexp -all -inline {\S+} $line] 1 4]
            if {[llength $fields] != 4} {
                rf::fail "short power total of corner $corner in $path"
            }
            foreach value $fields {
                number $value "power total of corner $corner in $path"
            }
            return [expr {1e3*[lindex $fields 3]}]
        }
    }
    if {!$section} {
        rf::fail "no report_power section in $path"
    }
    rf::fail "no power total for corner $corner in $path"
}

# =============================================================================
# Figures
# =============================================================================
# Each corner's slack is read by its own key, and the worse of the two must
# equal the flow's own worst slack over both corners.

proc flow::figures {logs reports} {
    variable corners
    set route  [file join $logs 5_2_route.json]
    set final  [file join $logs 6_report.json]
    set finish [file join $reports 6_finish.rpt]

    set drc      [metric $route detailedroute__route__drc_errors]
    set antenna  [metric $route detailedroute__antenna__violating__nets]
    set unrouted [metric $final finish__route__net__unrouted]
    set figures [dict create route_violations [expr {$drc + $antenna + $unrouted}]]

    foreach corner $corners {
        foreach check {setup hold} {
            set slack [metric $final finish__timing__${check}__ws__corner:$corner]
            if {abs($slack) >= 1e6} {
                rf::fail "$check slack at corner $corner is $slack ns, so no path was timed"
            }
            dict set figures ${check}_slack_${corner}_ns $slack
        }
    }
    foreach check {setup hold} {
        set worst [metric $final finish__timing__${check}__ws]
        set least [tcl::mathfunc::min {*}[lmap corner $corners {
            dict get $figures ${check}_slack_${corner}_ns
        }]]
        if {abs($least - $worst) > 1e-6} {
            rf::fail "worst $check slack $worst ns in $final is not the worse corner's $least ns"
        }
    }

    dict set figures logic_cells    [metric $final finish__design__instance__count__stdcell]
    dict set figures logic_area_um2 [metric $final finish__design__instance__area__stdcell]
    foreach corner $corners {
        dict set figures logic_power_${corner}_mw [power_mw $finish $corner]
    }
    return $figures
}

# =============================================================================
# Flow run
# =============================================================================
# Under signoff the flow works in the run folder, by hand in build/flow. The
# stage folders are emptied first, because make would otherwise keep results
# made under an older configuration.

proc flow::run {root work} {
    global env
    if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
        rf::fail "FLOW_HOME is not set"
    }
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }

    set log [file join $work flow.log]
    set command [list make -C $work -f [file join $env(FLOW_HOME) Makefile] \
                     DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
    if {[catch {exec {*}$command >& $log}]} {
        rf::fail "the flow failed, see $log"
    }
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rf::run flow {
        set start [clock milliseconds]
        set work [rf::work_folder [file join $root build flow]]
        flow::run $root $work

        set tail [file join $flow::platform $flow::design base]
        set figures [flow::figures [file join $work logs $tail] [file join $work reports $tail]]
        dict for {name value} $figures {
            rf::figure $name $value
        }
        rf::figure minutes [expr {([clock milliseconds] - $start)/60000.0}]
    }
}
