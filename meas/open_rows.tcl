# =============================================================================
# open_rows.tcl   Rows of a signoff sim log against the pending list
# =============================================================================

source [file join [file dirname [file normalize [info script]]] rf.tcl]

set config_name ka_driver

# Returns {name status} for every row line of a signoff sim log. A status
# may carry where the figure came from ("missed on the schematic").
proc row_lines {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^row ([A-Za-z0-9_]+), ([^:]+):} $line -> name status]} {
            lappend rows $name $status
        }
    }
    return $rows
}

# Returns a dict of pending row name -> reason for the configuration's rows.
proc pending_rows {text name} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp "^${name}:spec:(\[A-Za-z0-9_\]+)\\s+(.*)\$" [string trim $line] -> row reason]} {
            dict set rows $row $reason
        }
    }
    return $rows
}

rf::run open_rows {
    if {[llength $argv] != 2} { rf::fail "usage: open_rows.tcl SIM_LOG PENDING" }
    lassign $argv log pending
    set rows [row_lines [rf::slurp $log]]
    if {![llength $rows]} { rf::fail "$log: no row was judged" }
    set open [pending_rows [rf::slurp $pending] $config_name]

    set failed 0
    foreach {name status} $rows {
        if {[string match met* $status]} { continue }
        set missed [string match missed* $status]
        if {$missed && [dict exists $open $name]} {
            puts "open: $name, missed and pending: [dict get $open $name]"
            continue
        }
        if {$missed} {
            puts "failed: $name, missed and not pending"
        } else {
            puts "failed: $name, $status"
        }
        incr failed
    }
    if {$failed} { rf::fail "$failed row(s) failed" }
}
