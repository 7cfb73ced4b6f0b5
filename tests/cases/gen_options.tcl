# =============================================================================
# gen_options.tcl   Option parsing shared by the case generators
# =============================================================================

# Sets, in the caller, one variable per option (name without its dash) and
# file from the first argument. Exits 2 on a malformed command line.
proc generator_options {script defaults argv} {
    if {[llength $argv] < 1 || [llength $argv] % 2 != 1} {
        puts stderr "usage: tclsh $script FILE ?-name value ...?"
        exit 2
    }
    set opts $defaults
    foreach {name value} [lrange $argv 1 end] {
        if {![dict exists $defaults $name]} {
            puts stderr "$script: unknown option $name"
            exit 2
        }
        dict set opts $name $value
    }
    foreach {name value} $opts {
        uplevel 1 [list set [string range $name 1 end] $value]
    }
    uplevel 1 [list set file [lindex $argv 0]]
}
