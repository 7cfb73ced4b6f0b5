# =============================================================================
# straps.tcl   Stage strap resistances from the core's RC extraction
# =============================================================================
# Usage: tclsh layout/straps.tcl EXTRACTED_RC.spice STRAPS.sp
#
# In the RC extraction every npn13G2 terminal is joined straight to its pin,
# and the strap's resistors hang from the pin as a stub, so the strap is not
# in series there. Each stage pin's strap is taken as the greatest
# resistance from the pin to a wire node of its stub, which is the far end
# of the strap with the vias at its foot, and written as a parameter that
# the top level places in series at the HBT terminal. Nodes where another
# device meets the net (Rf, Cf) are left out, because no stage current
# flows to them.

source [file join [file dirname [file dirname [file normalize [info script]]]] meas rf.tcl]

set pins {b1 c1 e1 b2 c2 e2 b3 c3 e3}

# -----------------------------------------------------------------------------
# Resistance from the pin to each node of its stub
# -----------------------------------------------------------------------------
# The stub's conductance matrix with the pin as reference is solved by
# Gauss-Jordan elimination; the diagonal of its inverse holds the
# resistances.

proc distances {pin resistors source} {
    set nodes {}
    array set conductance {}
    foreach {name first second value} $resistors {
        if {$first eq $second} { continue }
        foreach node [list $first $second] {
            if {$node ne $pin && $node ni $nodes} { lappend nodes $node }
        }
        foreach {a b} [list $first $second $second $first] {
            set conductance($a,$a) [expr {[entry conductance $a,$a] + 1.0 / $value}]
            set conductance($a,$b) [expr {[entry conductance $a,$b] - 1.0 / $value}]
        }
    }

    # [G | I], reduced to [I | G^-1]
    set size [llength $nodes]
    set matrix {}
    foreach row $nodes {
        set line {}
        foreach column $nodes { lappend line [entry conductance $row,$column] }
        foreach column $nodes { lappend line [expr {$row eq $column ? 1.0 : 0.0}] }
        lappend matrix $line
    }
    for {set k 0} {$k < $size} {incr k} {
        set best $k
        for {set i $k} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $best $k])} { set best $i }
        }
        set pivot [lindex $matrix $best $k]
        if {abs($pivot) < 1e-12} {
            rf::fail "$source: node [lindex $nodes $k] of pin $pin is not joined to the pin through resistors"
        }
        set scaled [lmap value [lindex $matrix $best] {expr {$value / $pivot}}]
        lset matrix $best [lindex $matrix $k]
        lset matrix $k $scaled
        for {set i 0} {$i < $size} {incr i} {
            set factor [lindex $matrix $i $k]
            if {$i == $k || $factor == 0.0} { continue }
            lset matrix $i [lmap value [lindex $matrix $i] other $scaled {expr {$value - $factor * $other}}]
        }
    }

    set result {}
    for {set k 0} {$k < $size} {incr k} {
        dict set result [lindex $nodes $k] [lindex $matrix $k [expr {$size + $k}]]
    }
    return $result
}

proc entry {name key} {
    upvar 1 $name table
    expr {[info exists table($key)] ? $table($key) : 0.0}
}

proc strap {resistors pin source} {
    set stub {}
    foreach {name first second value} $resistors {
        set ours [lmap node [list $first $second] {expr {$node eq $pin || [string match ${pin}__* $node]}}]
        if {[lindex $ours 0] != [lindex $ours 1]} {
            rf::fail "$source: $name joins $first and $second, two nets"
        }
        if {![lindex $ours 0]} { continue }
        if {![rf::finite $value] || !($value > 0)} {
            rf::fail "$source: unread value $value of $name at pin $pin"
        }
        lappend stub $name $first $second $value
    }
    if {![llength $stub]} {
        rf::fail "$source: no resistor meets pin $pin; the netlist is not an RC extraction"
    }

    # Magic names a wire node NETxnN and a device terminal NETxtN
    set far 0.0
    dict for {node resistance} [distances $pin $stub $source] {
        if {![regexp {x([nt])[0-9]+$} $node -> kind]} {
            rf::fail "$source: unread node name $node at pin $pin"
        }
        if {$kind eq "n" && $resistance > $far} { set far $resistance }
    }
    if {!($far > 0)} {
        rf::fail "$source: pin $pin has no wire node in its stub"
    }
    return $far
}

rf::run straps {
    lassign $argv source target
    if {$source eq "" || $target eq ""} {
        rf::fail "usage: straps.tcl EXTRACTED_RC.spice STRAPS.sp"
    }

    # resistors of the core
    set resistors {}
    set ports {}
    foreach line [split [rf::slurp $source] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .subckt [lindex $words 0]]} {
            if {[lindex $words 1] ne "ka_driver_core"} {
                rf::fail "$source: subcircuit [lindex $words 1], not ka_driver_core"
            }
            set ports [lrange $words 2 end]
        } elseif {[string match -nocase r* [lindex $words 0]]} {
            if {[llength $words] != 4} {
                rf::fail "$source: unread resistor \"$line\""
            }
            lappend resistors {*}$words
        }
    }
    if {![llength $ports]} {
        rf::fail "$source: no subcircuit ka_driver_core"
    }

    # one parameter a pin
    set lines [list "* ka_driver_core strap resistances in ohm" \
                    "* Generated by layout/straps.tcl from $source; do not edit"]
    foreach pin $pins {
        if {$pin ni $ports} {
            rf::fail "$source: ka_driver_core has no pin $pin"
        }
        lappend lines [format ".param strap_%s = %.6g" $pin [strap $resistors $pin $source]]
    }

    set channel [open $target w]
    puts $channel [join $lines \n]
    close $channel
}
