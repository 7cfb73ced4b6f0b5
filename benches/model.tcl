# =============================================================================
# model.tcl   Stage benches, envelope-model fit and model sweep
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas stage.tcl]
source [file join $root model fit.tcl]

# -----------------------------------------------------------------------------
# Stage drives
# -----------------------------------------------------------------------------
# Stage 1 starts at -30 dBm available and ends at +2 dBm, past the point
# where the low range compresses. Its law is fitted in the high range and
# shared, so its low-range record stops after the small-signal levels that
# give the level at m1: the levels past compression, with the whole chain
# overdriven, take the smallest time steps of the bench. Stage 2 needs 16
# levels, because in the low range it expands by about 5 dB before it
# compresses, and its sweep must still reach the most current that stage 1
# can deliver.

set drives {
    1 {vdrive 20.0e-3 idrive2 0      idrive3 0      levels_high 17 levels_low 4}
    2 {vdrive 0       idrive2 0.3e-3 idrive3 0      levels_high 16 levels_low 16}
    3 {vdrive 0       idrive2 0      idrive3 0.9e-3 levels_high 14 levels_low 14}
}
set z0          50.0
set compression 1.0
set fit_keys    {1 1 high 2_high 2 high 2_low 2 low 3_high 3 high 3_low 3 low}

# -----------------------------------------------------------------------------
# Simulations
# -----------------------------------------------------------------------------

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        rf::fail "$name is not set; the model bench runs under signoff"
    }
    return $env($name)
}

# A run fails on its exit status, on a line of the log that reports an
# error, an abort, a step too small or an operating point taken from a
# transient, and on a missing output file. "Warning: singular matrix" is not
# among them, because ngspice prints it during gmin stepping at slow_hot in
# every bench of the extracted core and then converges.
proc ngspice {dir title body outputs} {
    set deck [file join $dir run.sp]
    set chan [open $deck w]
    puts $chan "* $title"
    puts $chan ".include [environment SIGNOFF_HEADER]"
    puts $chan ".include [environment SIGNOFF_NETLIST]"
    puts $chan $body
    close $chan

    set log [file join $dir run.log]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck << "" > $log 2>@1} msg]
    cd $here
    if {$failed} {
        rf::fail "$title: ngspice failed ([string trim $msg]), see $log"
    }
    set text [rf::slurp $log]
    foreach pattern {{\merror\M} aborted {timestep too small} {transient op finished}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
            rf::fail "$title: \"[string trim $line]\" in $log"
        }
    }
    foreach name $outputs {
        if {![file isfile [file join $dir $name]]} {
            rf::fail "$title: ngspice wrote no $name, see $log"
        }
    }
}

proc run_stage {dir k} {
    global drives
    set params [dict get $drives $k]
    set folder [file join $dir stage$k]
    file mkdir $folder
    set line ".param"
    foreach {name value} $params { append line " $name=$value" }
    ngspice $folder "ka_driver stage $k under stepped drive" \
        "$line\n.include benches/stage.sp\n.end" {stage_high.dat stage_low.dat}
}

# transistor gain of the whole chain at f0, dB, from the sparam deck
proc chain_gain {dir range f0} {
    set tbl [rf::read_table [file join $dir chain sparam_$range.dat]]
    set freq [rf::column $tbl frequency]
    set s21  [rf::ccolumn $tbl S_2_1]
    set re [rf::interp $freq [lmap z $s21 {lindex $z 0}] $f0 "chain S21"]
    set im [rf::interp $freq [lmap z $s21 {lindex $z 1}] $f0 "chain S21"]
    rf::db20 [expr {hypot($re, $im)}]
}

# -----------------------------------------------------------------------------
# Model sweep
# -----------------------------------------------------------------------------

# Compiles and runs model/sweep.sv against the parameter file in dir, and
# returns its curves (parse_sweep).
proc model_sweep {dir} {
    global root
    set image [file join $dir sweep.vvp]
    if {[catch {exec iverilog -g2012 -I $dir -I [file join $root model] -o $image \
                    [file join $root model ka_driver.sv] \
                    [file join $root model sweep.sv] 2>@1} msg]} {
        rf::fail "iverilog failed: [string trim $msg]"
    }
    if {[catch {exec vvp -n $image 2>@1} text]} {
        rf::fail "vvp failed: [string trim $text]"
    }
    set out [open [file join $dir sweep.txt] w]
    puts $out $text
    close $out
    parse_sweep $text
}

# Returns a dict range -> {pins pouts} from the lines that model/sweep.sv
# prints. Any other line fails, as does a range with fewer than 100 points
# or an input that does not rise.
proc parse_sweep {text} {
    array set pins  {high {} low {}}
    array set pouts {high {} low {}}
    set number {[-+]?[0-9]+\.[0-9]+}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {![regexp "^sweep (high|low) ($number) ($number) ($number)\$" $line -> range pin pout]} {
            rf::fail "model sweep: unexpected line \"$line\""
        }
        lappend pins($range) $pin
        lappend pouts($range) $pout
    }
    set curves {}
    foreach range {high low} {
        if {[llength $pins($range)] < 100} {
            rf::fail "model sweep: [llength $pins($range)] points in the $range range"
        }
        rf::require_increasing $pins($range) "model sweep input, $range range"
        dict set curves $range [list $pins($range) $pouts($range)]
    }
    return $curves
}

# -----------------------------------------------------------------------------
# Coverage of the stage tables
# -----------------------------------------------------------------------------

# The model is judged only as far as its stage laws were fitted, which is
# every level of each stage's table. An input power is covered when stage
# 1's drive, and the drives that stages 2 and 3 then receive (interpolated
# in the measured tables, log to log), all stay within each table's last
# level. The tables are taken to logarithms once, ahead of the sweep.
proc log_table {path} {
    set table [fit::read_table $path]
    dict create input  [lmap v [dict get $table input]  {expr {log($v)}}] \
                output [lmap v [dict get $table output] {expr {log($v)}}]
}

proc covered {tables pin_dbm} {
    global z0
    set drive [expr {log(sqrt(2.0*$z0*1e-3*pow(10, $pin_dbm/10.0)))}]
    foreach table $tables {
        set inputs  [dict get $table input]
        set outputs [dict get $table output]
        if {$drive > [lindex $inputs end]} { return 0 }
        if {$drive <= [lindex $inputs 0]} {
            set drive [expr {[lindex $outputs 0] + $drive - [lindex $inputs 0]}]
        } else {
            set drive [rf::interp $inputs $outputs $drive "table"]
        }
    }
    return 1
}

# Returns {ip1db bound gain0 limit}: the input 1 dB point of one range's
# model curve, searched only where the fits cover it. When the curve does
# not drop 1 dB there, the last covered input is a lower bound.
proc model_compression {fits range pins pouts} {
    global compression
    set tables [lmap key [list 1 2_$range 3_$range] {
        log_table [dict get $fits $key table]
    }]
    set last -1
    foreach pin $pins {
        if {![covered $tables $pin]} { break }
        incr last
    }
    if {$last < 1} {
        rf::fail "model sweep, $range range: the stage fits do not cover its first points"
    }
    set pins  [lrange $pins 0 $last]
    set gains [lmap pin $pins pout [lrange $pouts 0 $last] {expr {$pout - $pin}}]
    lassign [rf::compression_point $pins $gains $compression] ip1db bound
    list $ip1db $bound [lindex $gains 0] [lindex $pins end]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rf::run model {
        set start  [clock milliseconds]
        set dir    [environment SIGNOFF_DIR]
        set corner [environment SIGNOFF_CORNER]
        set f0     $::stage::f0

        # transistors
        foreach k {1 2 3} { run_stage $dir $k }
        file mkdir [file join $dir chain]
        ngspice [file join $dir chain] "ka_driver chain S-parameters" \
            ".include benches/sparam.sp\n.end" {sparam_high.dat sparam_low.dat}

        # tables and fit
        set measured [stage::measure $dir $corner]
        foreach {name value} $measured {
            rf::figure $name $value
        }
        set fits [dict create]
        set worst_db 0.0
        set worst_deg 0.0
        foreach {key k range} $fit_keys {
            set fit [fit::stage [file join $dir stage${k}_$range.tbl]]
            dict set fits $key $fit
            rf::figure fit_${key}_resid_db     [dict get $fit resid_db]
            rf::figure fit_${key}_resid_deg    [dict get $fit resid_deg]
            rf::figure fit_${key}_resid_all_db [dict get $fit resid_all_db]
            set worst_db  [expr {max($worst_db, [dict get $fit resid_db])}]
            set worst_deg [expr {max($worst_deg, [dict get $fit resid_deg])}]
        }
        rf::figure fit_resid_db  $worst_db
        rf::figure fit_resid_deg $worst_deg

        fit::write_params [file join $dir ka_driver_params.svh] $fits

        # model against transistors
        set curves [model_sweep $dir]
        foreach range {high low} {
            lassign [dict get $curves $range] pins pouts
            lassign [model_compression $fits $range $pins $pouts] ip1db bound model_gain limit
            set chain [chain_gain $dir $range $f0]
            set model_ip1db($range) $ip1db
            rf::figure ip1db_${range}_dbm      $ip1db
            rf::figure ip1db_${range}_bound    $bound
            rf::figure covered_${range}_dbm    $limit
            rf::figure op1db_${range}_dbm      [expr {$ip1db + $model_gain - $compression}]
            rf::figure model_gain_${range}_db  $model_gain
            rf::figure chain_gain_${range}_db  $chain
            rf::figure gain_error_${range}_db  [expr {abs($model_gain - $chain)}]
        }
        rf::figure ip1db_error_high_db [expr {$model_ip1db(high) - [dict get $measured chain_ip1db_high_dbm]}]
        rf::figure minutes [expr {([clock milliseconds] - $start)/60000.0}]
    }
}
