# =============================================================================
# reduce.tcl   Simulation netlist from the core's Magic extraction
# =============================================================================
# Usage: tclsh layout/reduce.tcl EXTRACTED.spice REDUCED.spice
#
# Magic writes every MOS finger as its own device and keeps the shorted
# dummies, whose npn13G2 self-heating node has no power to settle on. Both
# made a transient of the core about twenty times slower than the schematic.
# Parallel fingers are merged into one device with ng fingers, as LVS merges
# them, and shorted dummies are dropped, as LVS drops them. Every capacitor
# and every other device is kept as Magic wrote it.

proc fail {message} {
    puts stderr "reduce: $message"
    exit 1
}

proc value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+0-9.eE]+)([fpnum]?)$} $text -> number unit]} {
        fail "unread value $text"
    }
    if {$unit eq ""} {return $number}
    return [expr {$number * [dict get $scale $unit]}]
}

lassign $argv source target
if {$source eq "" || $target eq ""} {fail "usage: reduce.tcl EXTRACTED.spice REDUCED.spice"}
if {[catch {open $source} channel]} {fail $channel}
set lines [split [read $channel] \n]
close $channel

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

set kept    {}
set groups  [dict create]
set dropped 0
set merged  0
set inside  0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase .subckt* $line]} {set inside 1}
    if {!$inside || ![string match -nocase x* [lindex $words 0]]} {
        lappend kept $line
        continue
    }
    set model [string tolower [lsearch -inline -nocase -regexp $words {^(sg13_lv_[np]mos|npn13g2|rppd)$}]]
    switch -- $model {
        npn13g2 {
            lassign $words name collector base emitter
            if {$collector eq $base && $base eq $emitter} {incr dropped; continue}
        }
        rppd {
            lassign $words name first second
            if {$first eq $second} {incr dropped; continue}
        }
        sg13_lv_nmos - sg13_lv_pmos {
            lassign $words name drain gate source bulk
            set sizes [dict create]
            foreach word [lrange $words 6 end] {
                lassign [split $word =] key number
                dict set sizes $key $number
            }
            set key [list $model $gate $bulk [lsort [list $drain $source]] [dict get $sizes l]]
            dict lappend groups $key [list $name $drain $source $sizes]
            continue
        }
    }
    lappend kept $line
}

# -----------------------------------------------------------------------------
# Merged fingers
# -----------------------------------------------------------------------------

set devices {}
dict for {key fingers} $groups {
    lassign $key model gate bulk pair length
    lassign [lindex $fingers 0] name drain source
    set sum [dict create w 0 ad 0 as 0 pd 0 ps 0]
    foreach finger $fingers {
        set sizes [lindex $finger 3]
        foreach size {w ad as pd ps} {
            dict set sum $size [expr {[dict get $sum $size] + [value [dict get $sizes $size]]}]
        }
    }
    set count [llength $fingers]
    incr merged [expr {$count - 1}]
    lappend devices [format "%s %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g pre_layout=0" \
        $name $drain $gate $source $bulk $model [dict get $sum w] $length $count \
        [dict get $sum ad] [dict get $sum as] [dict get $sum pd] [dict get $sum ps]]
}

set end [lsearch -regexp $kept {(?i)^\.ends}]
if {$end < 0} {fail "no .ends in $source"}
set kept [linsert $kept $end {*}$devices]
set kept [linsert $kept 1 "* reduced by layout/reduce.tcl: $merged fingers merged, $dropped shorted dummies dropped"]

if {[catch {open $target w} channel]} {fail $channel}
puts -nonewline $channel [join $kept \n]
close $channel
puts "reduce: [llength $devices] MOS from [expr {[llength $devices] + $merged}] fingers, $dropped dummies dropped"
