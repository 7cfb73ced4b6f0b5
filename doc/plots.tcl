# =============================================================================
# plots.tcl   Datasheet plots and tables from a sign-off run
# =============================================================================

package require Tcl 8.6
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rf.tcl]
source [file join $root benches model.tcl]

set usage "usage: tclsh doc/plots.tcl BUILD_DIR ?-core RUN_DIR? ?-model RUN_DIR?\
    ?-runs {BENCH RUN_DIR ...}? ?-parts PARTS? ?-corners CORNERS? ?-out DIR? ?-label TEXT?"

set datasheet  [file join $root doc datasheet.rst]
set plot_dir   [file join $root doc plots]
set pending    [file join $root signoff pending]
set configs    {ka_driver signoff/ka_driver.toml ka_driver_core signoff/ka_driver_core.toml}
set parts      {characteristics curves loop rated-input logic loop-plot open-items}

set corners            {tt slow_hot fast_cold}
set compression_corner tt
set loop_corners       {tt slow_hot slow_cold fast_cold}
set loop_corner        tt
set decisions          3
set clock_hz           500e6
set vce_max            1.6
set logic_where        tt
set ranges             {high low}
set band_ghz           {26.5 31.5}
set sparam_ghz         {10 50}
set f0                 28e9
set dwell              1.5e-9
set window             0.5e-9
set ppc                64
set z0                 50.0
set min_levels         4
set png_size           {640 400}

set corner_colour {tt #1f4e9c slow_hot #c0392b slow_cold #8e44ad fast_cold #1e8449}
set range_dash    {high 1 low 2}
set range_colour  {high #1f4e9c low #d35400}
set status_words  {^(not measured|(measured|met|missed)( on the schematic)?)( \(stretch\))?$}

# what the Source column calls the cells, and the benches that simulate none
set cell_words  {ka_driver_core core ka_driver_detector detector}
set bench_words {model "envelope model" logic "RTL in Icarus" flow "routed logic"}

# flow bench figures of the logic's table, and those of its power
set flow_figures {
    logic_cells          "Standard cells, fill left out"          ""    %.0f
    logic_area_um2       "Standard-cell area"                     um2   %.1f
    logic_power_slow_mw  "Power at 500 MHz, slow Liberty corner"  mW    %.3g
    logic_power_fast_mw  "Power at 500 MHz, fast Liberty corner"  mW    %.3g
}
set flow_power {slow logic_power_slow_mw fast logic_power_fast_mw}

# =============================================================================
# Files
# =============================================================================

# path relative to the repository where it lies inside it
proc shown {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# time of a run, taken from its values.csv
proc run_time {run} {
    set path [file join $run spec values.csv]
    clock format [file mtime $path] -gmt 1 -format "%Y-%m-%d %H:%M UTC"
}

# =============================================================================
# Sign-off configurations
# =============================================================================
# Only the TOML that the configurations use is read: tables, arrays of
# tables and one-line values (strings, numbers, booleans, arrays of those,
# inline tables kept as text).

proc strip_comment {line} {
    set quoted 0
    set escaped 0
    set i 0
    foreach char [split $line ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $char eq "\\"} {
            set escaped 1
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string trim [string range $line 0 $i-1]]
        }
        incr i
    }
    string trim $line
}

proc toml_value {raw where} {
    set raw [string trim $raw]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $raw -> body]} {
        return [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $body]
    }
    if {$raw in {true false}} { return [expr {$raw eq "true"}] }
    if {[string is double -strict $raw]} { return $raw }
    if {[regexp {^\{.*\}$} $raw]} { return $raw }
    if {[regexp {^\[(.*)\]$} $raw -> body]} {
        set items {}
        foreach item [split_items $body] {
            if {[string trim $item] eq ""} { continue }
            lappend items [toml_value $item $where]
        }
        return $items
    }
    rf::fail "$where: cannot read the value $raw"
}

# split at commas outside strings
proc split_items {text} {
    set items {}
    set item ""
    set quoted 0
    foreach char [split $text ""] {
        if {$char eq "\"" && ![string match {*\\} $item]} { set quoted [expr {!$quoted}] }
        if {$char eq "," && !$quoted} {
            lappend items $item
            set item ""
        } else {
            append item $char
        }
    }
    lappend items $item
}

# dict: include, spec (list of dicts), cell (list of dicts)
proc read_config {path} {
    set config [dict create include "" spec {} cell {}]
    set section ""
    set entry {}
    set lineno 0
    foreach line [split [rf::slurp $path] \n] {
        incr lineno
        set where "$path line $lineno"
        set line [strip_comment $line]
        if {$line eq ""} { continue }

        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
            set config [close_entry $config $section $entry]
            set section $name
            set entry {}
        } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            set config [close_entry $config $section $entry]
            set section "table $name"
            set entry {}
        } elseif {[regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key raw]} {
            set value [toml_value $raw $where]
            if {$section eq "" && $key eq "include"} {
                dict set config include $value
            } elseif {[dict exists $entry $key]} {
                rf::fail "$where: $key given twice"
            } else {
                dict set entry $key $value
            }
        } else {
            rf::fail "$where: cannot read \"$line\""
        }
    }
    close_entry $config $section $entry
}

proc close_entry {config section entry} {
    if {$section in {spec cell}} { dict lappend config $section $entry }
    return $config
}

# Returns the rows of one configuration, its included limits first, as
# dicts with name, about, figure, bench, min, max, unit and stretch.
proc config_rows {path} {
    global root
    set config [read_config [file join $root $path]]
    set specs {}
    if {[dict get $config include] ne ""} {
        set included [read_config [file join $root [dict get $config include]]]
        set specs [dict get $included spec]
    }
    lappend specs {*}[dict get $config spec]

    set rows {}
    foreach spec $specs {
        foreach key {name figure} {
            if {![dict exists $spec $key]} { rf::fail "$path: a \[\[spec\]\] row has no $key" }
        }
        set name [dict get $spec name]
        if {![regexp {^([A-Za-z0-9_]+)\.} [dict get $spec figure] -> bench]} {
            rf::fail "$path: row $name: figure [dict get $spec figure] is not BENCH.NAME"
        }
        set row [dict create name $name bench $bench figure [dict get $spec figure] \
                     about $name min "" max "" unit "" stretch 0]
        foreach key {about min max unit stretch} {
            if {[dict exists $spec $key]} { dict set row $key [dict get $spec $key] }
        }
        foreach key {min max} {
            set bar [dict get $row $key]
            if {$bar ne "" && ![rf::finite $bar]} { rf::fail "$path: row $name: $key is $bar" }
        }
        lappend rows $row
    }
    set cells [dict get $config cell]
    list $rows [expr {[llength $cells] > 0 && [dict exists [lindex $cells 0] extracted]}]
}

# =============================================================================
# Run tables
# =============================================================================

# dict row -> list of {where value netlist unit}
proc read_values {run} {
    set path [file join $run spec values.csv]
    set lines [split [string trimright [rf::slurp $path] \n] \n]
    if {[string trim [lindex $lines 0]] eq ""} { rf::fail "$path: empty file" }
    set header [csv::split [string trimright [lindex $lines 0] \r]]
    foreach name {row where value unit netlist} {
        set at($name) [lsearch -exact $header $name]
        if {$at($name) < 0} { rf::fail "$path: no column $name (header: [join $header ,])" }
    }

    set values [dict create]
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set line [string trimright $line \r]
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $header]} {
            rf::fail "$path line $lineno: [llength $fields] fields, the header has [llength $header]"
        }
        set value [lindex $fields $at(value)]
        if {![rf::finite $value]} { rf::fail "$path line $lineno: value \"$value\" is not a finite number" }
        set netlist [lindex $fields $at(netlist)]
        if {$netlist ni {schematic configured layout}} {
            rf::fail "$path line $lineno: unknown netlist \"$netlist\""
        }
        set where [lindex $fields $at(where)]
        if {$where eq ""} { rf::fail "$path line $lineno: no corner" }
        dict lappend values [lindex $fields $at(row)] \
            [list $where $value $netlist [lindex $fields $at(unit)]]
    }
    return $values
}

# list of dicts with the table's columns, row text unescaped
proc read_table_md {run} {
    global status_words
    set path [file join $run spec table.md]
    set lines [split [string trimright [rf::slurp $path] \n] \n]
    set columns {Row Limit Worst Unit Where Least Greatest Status}
    if {[md_cells [lindex $lines 0]] ne $columns} {
        rf::fail "$path: the header is not | [join $columns { | }] |"
    }
    if {![regexp {^(\|-+)+\|$} [string trim [lindex $lines 1]]]} {
        rf::fail "$path line 2: no separator line"
    }
    set rows {}
    set lineno 2
    foreach line [lrange $lines 2 end] {
        incr lineno
        set cells [md_cells $line]
        if {[llength $cells] != [llength $columns]} {
            rf::fail "$path line $lineno: [llength $cells] cells, the header has [llength $columns]"
        }
        set row [dict create]
        foreach column $columns cell $cells { dict set row $column $cell }
        if {![regexp $status_words [dict get $row Status]]} {
            rf::fail "$path line $lineno: unknown status \"[dict get $row Status]\""
        }
        lappend rows $row
    }
    return $rows
}

proc md_cells {line} {
    set line [string trim $line]
    if {![regexp {^\|(.*)\|$} $line -> body]} { return {} }
    set body [string map {\\| \x01} $body]
    lmap cell [split $body |] { string map {\x01 |} [string trim $cell] }
}

# =============================================================================
# Characteristics
# =============================================================================

# Returns a dict name -> {rows extracted run values table}, with the rows of
# each configuration checked against its run's table.md.
proc load_runs {runs} {
    global configs
    set loaded [dict create]
    foreach {name path} $configs {
        set run [dict get $runs $name]
        lassign [config_rows $path] rows extracted
        set values [read_values $run]
        set table [read_table_md $run]
        set md [file join $run spec table.md]

        # A row added to the configuration after the run has no line in its
        # table, and is shown as not in the run. A line that the
        # configuration no longer holds cannot be named, so it fails.
        set lines {}
        set next 0
        foreach row $rows {
            set row_name [dict get $row name]
            set line [lindex $table $next]
            if {$line eq "" || [dict get $line Row] ne [dict get $row about]} {
                if {[dict exists $values $row_name]} {
                    rf::fail "[file join $run spec values.csv] holds $row_name, which $md does not"
                }
                lappend lines {}
                continue
            }
            incr next
            lappend lines $line
            set measured [dict exists $values $row_name]
            if {$measured == ([dict get $line Status] eq "not measured")} {
                rf::fail "[file join $run spec values.csv] and $md disagree on whether $row_name was measured"
            }
            if {$measured} {
                foreach value [dict get $values $row_name] {
                    if {[lindex $value 3] ne [dict get $row unit]} {
                        rf::fail "[file join $run spec values.csv]: $row_name is in \"[lindex $value 3]\", $path gives \"[dict get $row unit]\""
                    }
                }
                set netlists [lsort -unique [lmap v [dict get $values $row_name] {lindex $v 2}]]
                if {[llength $netlists] != 1} {
                    rf::fail "[file join $run spec values.csv]: $row_name comes from more than one netlist ($netlists)"
                }
            }
        }
        if {$next < [llength $table]} {
            rf::fail "$md: row \"[dict get [lindex $table $next] Row]\" is not where $path puts it, or not in $path"
        }
        foreach row_name [dict keys $values] {
            if {$row_name ni [lmap row $rows {dict get $row name}]} {
                rf::fail "[file join $run spec values.csv]: row $row_name is not in $path"
            }
        }
        dict set loaded $name [dict create rows $rows extracted $extracted \
                                   run $run values $values table $lines]
    }
    return $loaded
}

proc limit_text {row} {
    set lo [dict get $row min]
    set hi [dict get $row max]
    if {$lo ne "" && $hi ne ""} { return "[format %g $lo] to [format %g $hi]" }
    if {$lo ne ""} { return ">= [format %g $lo]" }
    if {$hi ne ""} { return "<= [format %g $hi]" }
    return "none"
}

# {least typical greatest over mark}, each figure as {where value}; typical
# is the figure at tt (mark 0), the mean of the samples at tt for a mismatch
# row (mark 1), or the least at tt for a row run at settings of its own,
# "tt lwire=0 rwire=0" and so on (mark 2)
proc spread {name values} {
    set numbers [lmap v $values {lindex $v 1}]
    set wheres  [lmap v $values {lindex $v 0}]
    set order [lsort -real -indices $numbers]
    set least    [lrange [lindex $values [lindex $order 0]] 0 1]
    set greatest [lrange [lindex $values [lindex $order end]] 0 1]
    set at [lsearch -exact $wheres tt]
    set samples [lsearch -all -regexp $wheres {^tt sample [0-9]+$}]
    set settings [lsearch -all -regexp $wheres {^tt \S+=}]

    # a row with a statistic holds one figure, over its samples at tt
    if {[llength $values] == 1 && [regexp {^tt, (.+)$} [lindex $wheres 0] -> statistic]} {
        set typical [lrange [lindex $values 0] 0 1]
        return [list $least $typical $greatest "$statistic at tt" 0]
    }
    if {$at >= 0} {
        set typical [lrange [lindex $values $at] 0 1]
        set mark 0
    } elseif {[llength $samples] == [llength $wheres]} {
        set typical [list "" [expr {[tcl::mathop::+ {*}$numbers]/double([llength $numbers])}]]
        set mark 1
    } elseif {[llength $settings] > 0} {
        # the first of the figures in rising order that lies at tt
        foreach i $order {
            if {$i in $settings} { break }
        }
        set typical [lrange [lindex $values $i] 0 1]
        set mark 2
    } else {
        rf::fail "row $name has no figure at tt (corners: [join $wheres {, }])"
    }
    if {[llength $samples] == [llength $wheres]} {
        set over "[llength $samples] samples at tt"
    } elseif {$mark == 2} {
        set corners [lsort -unique [lmap where $wheres {lindex $where 0}]]
        set over "[llength $corners] corners at [llength $settings] settings"
    } elseif {[llength $wheres] == 1} {
        set over "[lindex $wheres 0] only"
    } else {
        set over "[llength $wheres] corners"
    }
    list $least $typical $greatest $over $mark
}

# A compression sweep that ends before the gain has dropped by 1 dB gives
# its last input level as the point, and its bench prints a flag beside it.
# Returns the corners of a row whose figure is such a bound.
proc bounds {run row values} {
    if {![regexp {^(\w+)\.(ip1db_\w+)_dbm$} [dict get $row figure] -> bench stem]} {
        return {}
    }
    set flagged {}
    foreach value $values {
        set where [lindex $value 0]
        set folder [bench_folder $run $bench $where]
        set log ""
        foreach name {post.log command.log} {
            if {[file isfile [file join $folder $name]]} {
                set log [file join $folder $name]
                break
            }
        }
        if {$log eq ""} { rf::fail "$folder: no post.log or command.log" }
        if {![regexp -line "^${stem}_bound = (\\S+)\\s*\$" [rf::slurp $log] -> flag]
                || $flag ni {0 1}} {
            rf::fail "$log: no ${stem}_bound flag of 0 or 1"
        }
        if {$flag} { lappend flagged $where }
    }
    return $flagged
}

proc number {x} {
    if {$x == 0} { return 0 }
    if {abs($x) >= 1} { return [format %.2f $x] }
    format %.3f $x
}

proc source_text {row netlist extracted} {
    global bench_words
    if {[dict exists $bench_words [dict get $row bench]]} {
        return [dict get $bench_words [dict get $row bench]]
    }
    switch -- $netlist {
        schematic  { return schematic }
        layout     { return "extracted core" }
        configured { return [expr {$extracted ? "extracted core" : "configured netlist"}] }
    }
    return ""
}

proc read_pending {} {
    global pending
    set items {}
    set lineno 0
    foreach line [split [rf::slurp $pending] \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> item reason]} {
            rf::fail "$pending line $lineno: \"$line\" has no reason"
        }
        lappend items $item $reason
    }
    return $items
}

proc characteristics_block {loaded open_items} {
    set runs {}
    dict for {name one} $loaded {
        set run [dict get $one run]
        lappend runs "[file tail $run] is [shown $run][label_words $run], written [run_time $run]"
    }
    set lines [wrap "This table is generated by doc/plots.tcl. The Run column names the sign-off run folder: [join $runs {, and }]. The least and greatest figures span every corner or sample of a row." ""]
    lappend lines "" ".. list-table::" "   :header-rows: 1" "   :widths: 30 9 8 8 8 5 16 9 12" ""
    lappend lines {*}[list_row {Row Limit Least Typical Greatest Unit Source Run Status}]

    set notes {}
    dict for {name one} $loaded {
        set values [dict get $one values]
        foreach row [dict get $one rows] line [dict get $one table] {
            set row_name [dict get $row name]
            set about [dict get $row about]
            if {[dict get $row stretch]} { append about " (stretch)" }
            if {$line eq ""} {
                set status "not in this run"
            } else {
                set status [dict get $line Status]
            }
            if {[dict exists $open_items "$name:spec:$row_name"]} { append status ", pending" }

            set figures {"" "" ""}
            set source [source_text $row "" 0]
            if {[dict exists $values $row_name]} {
                set row_values [dict get $values $row_name]
                lassign [spread $row_name $row_values] least typical greatest over mark
                set source "[row_source $one $row $row_values], $over"
                set flagged [bounds [dict get $one run] $row $row_values]
                set figures {}
                foreach pair [list $least $typical $greatest] {
                    lassign $pair where value
                    set text [number $value]
                    if {$where ne "" && $where in $flagged} {
                        append text " (bound)"
                        dict set notes bound 1
                    }
                    lappend figures $text
                }
                if {$mark == 1} {
                    lset figures 1 "[lindex $figures 1] (mean)"
                    dict set notes mean 1
                } elseif {$mark == 2} {
                    lset figures 1 "[lindex $figures 1] (least at tt)"
                    dict set notes settings 1
                }
            }
            lappend lines {*}[list_row [list $about [limit_text $row] {*}$figures \
                [dict get $row unit] $source [file tail [dict get $one run]] $status]]
        }
    }
    if {[dict exists $notes mean]} {
        lappend lines {*}[wrap "A typical figure marked (mean) is the mean of the samples of a mismatch row." ""] ""
    }
    if {[dict exists $notes settings]} {
        lappend lines {*}[wrap "A typical figure marked (least at tt) is the least of a row's figures over its own settings at tt, such as the supply wiring of row gain_high_wiring." ""] ""
    }
    if {[dict exists $notes bound]} {
        lappend lines {*}[wrap "A figure marked (bound) is the last input level of a compression sweep that ended before the gain had dropped by 1 dB, so the compression point at that corner lies above it." ""] ""
    }
    join $lines \n
}

proc list_row {cells} {
    set lines {}
    set first 1
    foreach cell $cells {
        set prefix [expr {$first ? "   * - " : "     - "}]
        set first 0
        set cell [string map {| \\|} $cell]

        # a lone punctuation mark reads as a section underline
        if {[regexp {^([[:punct:]])\1*$} $cell]} { set cell "\\$cell" }
        if {$cell eq ""} {
            lappend lines [string trimright $prefix]
            continue
        }
        set wrapped [wrap $cell "" 71]
        lappend lines "$prefix[lindex $wrapped 0]" {*}[lmap line [lrange $wrapped 1 end] {
            string cat "       " $line
        }]
    }
    lappend lines ""
}

proc open_items_block {open_items} {
    global pending
    set lines [wrap "This list is generated by doc/plots.tcl from [shown $pending], as it stood on [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]." ""]
    lappend lines ""
    if {[dict size $open_items] == 0} {
        lappend lines "No item is open." ""
        return [join $lines \n]
    }
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 30 70" ""
    lappend lines {*}[list_row {Item Reason}]
    dict for {item reason} $open_items {
        lappend lines {*}[list_row [list "``$item``" $reason]]
    }
    join $lines \n
}

# =============================================================================
# Curves from the run folders
# =============================================================================

proc run_file {run bench corner name} {
    file join $run spec $bench $corner $name
}

# dict freq (GHz), s11, s21, s22 (dB)
proc sparam_curves {run corner range} {
    set path [run_file $run sparam $corner sparam_$range.dat]
    set tbl [rf::read_table $path]
    set freq [rf::column $tbl frequency]
    rf::require_rows $freq 2 $path
    rf::require_increasing $freq "$path: frequency"
    set curves [dict create freq [lmap f $freq {expr {$f/1e9}}]]
    foreach {key name} {s11 S_1_1 s21 S_2_1 s22 S_2_2} {
        dict set curves $key [lmap z [rf::ccolumn $tbl $name] {rf::db20 [rf::cabs $z]}]
    }
    return $curves
}

# NF as meas/noise.tcl takes it: the input-referred density is referred to
# the EMF of a 50 ohm source at T0
proc noise_curve {run corner} {
    global z0
    set path [run_file $run noise $corner noise_high.dat]
    set tbl [rf::read_table $path]
    set freq [rf::column $tbl frequency]
    set inoise [rf::column $tbl inoise_spectrum]
    rf::require_rows $freq 2 $path
    rf::require_increasing $freq "$path: frequency"
    set e2 [expr {4.0*$rf::k_boltzmann*$rf::T0*$z0}]
    set nf {}
    foreach v $inoise {
        if {!($v > 0)} { rf::fail "$path: inoise_spectrum holds $v, a density must be positive" }
        lappend nf [rf::db10 [expr {$v**2/$e2}]]
    }
    list [lmap f $freq {expr {$f/1e9}}] $nf
}

# {pins pouts} in dBm of every whole dwell of the stepped tone, each fitted
# over the last window of its dwell as meas/compression.tcl does
proc compression_points {run corner range} {
    global f0 dwell window ppc z0 min_levels
    set path [run_file $run compression $corner compression_$range.dat]
    set tbl [rf::read_table $path]
    set t   [rf::column $tbl time]
    set src [rf::column $tbl v(src)]
    set out [rf::column $tbl v(out)]
    if {[catch {rf::drop_repeats $t $src $out} cols]} { rf::fail "$path: time: $cols" }
    lassign $cols t src out
    rf::require_rows $t 2 $path

    set pins {}
    set pouts {}
    set k 0
    foreach w [rf::dwell_windows $t $f0 $dwell $window $min_levels $path] {
        lassign $w from ncyc
        incr k
        set a_src [dict get [rf::tone_fit $t $src $f0 $from $ncyc $ppc] amp]
        set a_out [dict get [rf::tone_fit $t $out $f0 $from $ncyc $ppc] amp]
        if {!($a_src > 0) || !($a_out > 0)} {
            rf::fail "$path: no [format %g $f0] Hz tone at level $k"
        }
        lappend pins  [rf::db10 [expr {$a_src*$a_src/(8.0*$z0)/1e-3}]]
        lappend pouts [rf::db10 [expr {$a_out*$a_out/(2.0*$z0)/1e-3}]]
    }
    rf::require_increasing $pins "$path: input power"
    list $pins $pouts
}

# dict range -> {pins pouts} of the model run's sweep.txt, read as the model
# bench reads it (parse_sweep in benches/model.tcl)
proc model_curves {run corner} {
    set path [run_file $run model $corner sweep.txt]
    set text [rf::slurp $path]
    if {[catch {parse_sweep $text} curves]} { rf::fail "$path: $curves" }
    return $curves
}

# The netlist of a bench's figures must be one, and the bench folder's
# cells.spice tells which cells it took from their extraction.
proc bench_source {one bench} {
    set netlists {}
    set where ""
    foreach row [dict get $one rows] {
        if {[dict get $row bench] ne $bench} { continue }
        if {![dict exists [dict get $one values] [dict get $row name]]} { continue }
        foreach value [dict get [dict get $one values] [dict get $row name]] {
            lappend netlists [lindex $value 2]
            if {$where eq ""} { set where [lindex $value 0] }
        }
    }
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] != 1} {
        rf::fail "[shown [dict get $one run]]: no single netlist for the figures of bench $bench ($netlists)"
    }
    row_source $one [dict create bench $bench] [list [list $where {} [lindex $netlists 0]]]
}

# Sign-off calls a netlist the schematic when any one cell in it is, so the
# cells.spice of the first figure's folder is read where the bench has one.
proc row_source {one row values} {
    global bench_words
    set bench [dict get $row bench]
    if {[dict exists $bench_words $bench]} { return [dict get $bench_words $bench] }
    set run [dict get $one run]
    set where [lindex $values 0 0]

    # a statistic over the samples stands under "tt, sigma of 30 samples"
    if {[regexp {^tt, } $where]} { set where "tt sample 1" }
    if {[file isfile [file join [bench_folder $run $bench $where] cells.spice]]} {
        return [deck_source $run $bench $where]
    }
    source_text $row [lindex $values 0 2] [dict get $one extracted]
}

proc bench_folder {run bench where} {
    file join $run spec $bench [string map {" " _ = _} $where]
}

# cells.spice heads each cell with "* NAME", and a cell simulated from the
# project's extraction with "* NAME, extracted by the project" as well.
proc deck_source {run bench where} {
    global cell_words
    set folder [bench_folder $run $bench $where]
    if {![file isdirectory $folder]} {
        rf::fail "[shown $folder]: no such folder, so [shown $run] holds no $bench run at $where"
    }
    set path [file join $folder cells.spice]
    set seen [dict create]
    foreach line [split [rf::slurp $path] \n] {
        if {![regexp {^\*\s+([A-Za-z0-9_]+)(,\s+extracted\M.*)?\s*$} $line -> cell mark]} { continue }
        if {![dict exists $cell_words $cell]} { continue }
        set extracted [expr {$mark ne ""}]
        if {[dict exists $seen $cell]} { set extracted [expr {$extracted || [dict get $seen $cell]}] }
        dict set seen $cell $extracted
    }
    set drawn {}
    set schematics {}
    dict for {cell word} $cell_words {
        if {![dict exists $seen $cell]} { continue }
        if {[dict get $seen $cell]} { lappend drawn $word } else { lappend schematics $word }
    }
    if {[llength $drawn] + [llength $schematics] == 0} {
        rf::fail "[shown $path]: names none of [join [dict keys $cell_words] {, }]"
    }
    if {[llength $schematics] == 0} { return "extracted [english $drawn]" }
    if {[llength $drawn] == 0} {
        return "[english $schematics] [expr {[llength $schematics] > 1 ? "schematics" : "schematic"}]"
    }
    return "extracted [english $drawn] and [english $schematics] schematic"
}

# =============================================================================
# Gnuplot
# =============================================================================

proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# Each curve is a dict with xs, ys, title and style (a gnuplot "with" clause).
proc plot_script {path title settings curves} {
    global png_size
    lassign $png_size width height
    set lines [list \
        "set terminal pngcairo size $width,$height font \"sans,9\" noenhanced" \
        "set output [quoted $path]" \
        "set title [quoted $title]" \
        "set grid" \
        "set key box opaque" \
        {*}$settings]
    set plots {}
    set i 0
    foreach curve $curves {
        incr i
        lappend lines "\$data$i << EOD"
        foreach x [dict get $curve xs] y [dict get $curve ys] {
            lappend lines [format "%.9g %.9g" $x $y]
        }
        lappend lines EOD
        lappend plots "\$data$i using 1:2 with [dict get $curve style] title [quoted [dict get $curve title]]"
    }
    lappend lines "plot [join $plots {, }]" "unset output"
    join $lines \n
}

# Panels stacked on one time axis. Each panel is a dict with settings and
# curves, and only the last one labels the axis.
proc stacked_script {path title height panels xrange} {
    global png_size
    set width [lindex $png_size 0]
    set lines [list \
        "set terminal pngcairo size $width,$height font \"sans,9\" noenhanced" \
        "set output [quoted $path]"]
    set i 0
    foreach panel $panels {
        foreach curve [dict get $panel curves] {
            incr i
            lappend lines "\$data$i << EOD"
            foreach x [dict get $curve xs] y [dict get $curve ys] {
                lappend lines [format "%.6g %.6g" $x $y]
            }
            lappend lines EOD
        }
    }
    lappend lines \
        "set multiplot layout [llength $panels],1 title [quoted $title] margins 0.11,0.97,0.08,0.88 spacing 0,0.02" \
        "set grid" "set key box opaque" "set xrange \[[join $xrange :]\]"
    set i 0
    set k 0
    foreach panel $panels {
        incr k
        lappend lines "set autoscale y" "set ytics autofreq" "unset key" "unset xlabel"
        if {$k < [llength $panels]} {
            lappend lines "set format x \"\""
        } else {
            lappend lines "set format x \"%g\"" "set xlabel \"Time (ns)\""
        }
        lappend lines {*}[dict get $panel settings]
        set plots {}
        foreach curve [dict get $panel curves] {
            incr i
            lappend plots "\$data$i using 1:2 with [dict get $curve style] title [quoted [dict get $curve title]]"
        }
        lappend lines "plot [join $plots {, }]"
    }
    lappend lines "unset multiplot" "unset output"
    join $lines \n
}

# Gnuplot prints nothing when all is well, so any output fails the plot.
proc draw {path script} {
    set part $path.part
    set script [string map [list [quoted $path] [quoted $part]] $script]
    file delete $part
    if {[catch {exec gnuplot << $script 2>@1} output] || [string trim $output] ne ""} {
        file delete $part
        rf::fail "gnuplot failed on [shown $path]: [string trim $output]"
    }
    if {![file isfile $part] || [file size $part] == 0} {
        rf::fail "gnuplot wrote no [shown $path]"
    }
    return $part
}

proc band_settings {} {
    global band_ghz
    lassign $band_ghz lo hi
    list "set object 1 rect from $lo, graph 0 to $hi, graph 1 behind fillcolor rgb \"#e8e8e8\" fillstyle solid noborder"
}

proc style {corner range {kind lines} {colour ""}} {
    global corner_colour range_dash
    if {$colour eq ""} { set colour [dict get $corner_colour $corner] }
    if {$kind eq "points"} {
        return "points pt [expr {$range eq "high" ? 7 : 5}] ps 0.7 lc rgb \"$colour\""
    }
    return "lines lw 1.5 dt [dict get $range_dash $range] lc rgb \"$colour\""
}

# =============================================================================
# Figures
# =============================================================================

# Returns a list of {file caption script}.
proc figures {one model_run} {
    global corners ranges sparam_ghz compression_corner plot_dir range_colour
    set run [dict get $one run]
    set run_name [shown $run]
    set run_time [run_time $run]
    set figures {}

    # s-parameters
    set source [bench_source $one sparam]
    set sparams [dict create]
    foreach corner $corners {
        foreach range $ranges {
            dict set sparams $corner $range [sparam_curves $run $corner $range]
        }
    }
    foreach {key label} {s21 S21 s11 S11 s22 S22} {
        set curves {}
        foreach corner $corners {
            foreach range $ranges {
                set curve [dict get $sparams $corner $range]
                lappend curves [dict create xs [dict get $curve freq] ys [dict get $curve $key] \
                    title "$corner, $range" style [style $corner $range]]
            }
        }
        lassign $sparam_ghz lo hi
        set settings [list "set xrange \[$lo:$hi\]" "set xlabel \"Frequency (GHz)\"" \
            "set ylabel \"|$label| (dB)\"" "set key outside right top" {*}[band_settings]]
        set title "$label, both ranges, $source\nrun $run_name, [join $corners {, }]"
        set path [file join $plot_dir $key.png]
        lappend figures [list $path \
            "$label of both ranges against frequency at [english $corners], simulated on the $source in run $run_name of $run_time. Solid lines are the high range and dashed lines the low range. The band from 26.5 to 31.5 GHz is shaded." \
            [plot_script $path $title $settings $curves]]
    }

    # noise figure
    set source [bench_source $one noise]
    set curves {}
    foreach corner $corners {
        lassign [noise_curve $run $corner] freq nf
        lappend curves [dict create xs $freq ys $nf title $corner style [style $corner high]]
    }
    set settings [list "set xlabel \"Frequency (GHz)\"" "set ylabel \"Noise figure (dB)\"" \
        "set key inside left top" {*}[band_settings]]
    set path [file join $plot_dir noise_figure.png]
    lappend figures [list $path \
        "Noise figure of the high range against frequency at [english $corners], simulated on the $source in run $run_name of $run_time." \
        [plot_script $path "Noise figure, high range, $source\nrun $run_name, [join $corners {, }]" $settings $curves]]

    # output against input power
    set corner $compression_corner
    set source [bench_source $one compression]
    set model [model_curves $model_run $corner]
    set model_name [shown $model_run]
    set curves {}
    set lowest Inf
    set highest -Inf
    foreach range $ranges {
        lassign [compression_points $run $corner $range] pins pouts
        set lowest  [expr {min($lowest, [lindex $pins 0])}]
        set highest [expr {max($highest, [lindex $pins end])}]
        lappend curves [dict create xs $pins ys $pouts title "$range, transistors" \
            style [style $corner $range points [dict get $range_colour $range]]]
    }
    foreach range $ranges {
        lassign [dict get $model $range] pins pouts
        lappend curves [dict create xs $pins ys $pouts title "$range, envelope model" \
            style [style $corner $range lines [dict get $range_colour $range]]]
    }
    set lo [expr {floor($lowest) - 2}]
    set hi [expr {ceil($highest) + 2}]
    set settings [list "set xrange \[$lo:$hi\]" "set xlabel \"Available input power (dBm)\"" \
        "set ylabel \"Output power into 50 ohm (dBm)\"" "set key inside left top"]
    set title "Output power at 28 GHz, $corner: transistors ($source, run $run_name)\nand envelope model (run $model_name)"
    set path [file join $plot_dir compression_$corner.png]
    lappend figures [list $path \
        "Output against input power at 28 GHz, both ranges, at $corner. The points are the transistor chain, simulated on the $source in run $run_name of $run_time, each fitted over the last 0.5 ns of its 2 dB step. The lines are the envelope model of run $model_name, swept [model_time $model_run $corner]." \
        [plot_script $path $title $settings $curves]]
    return $figures
}

proc model_time {run corner} {
    clock format [file mtime [run_file $run model $corner sweep.txt]] -gmt 1 -format "%Y-%m-%d %H:%M UTC"
}

proc english {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc curves_block {figures run model_run} {
    set text "These figures are generated by doc/plots.tcl from the run folder [shown $run][label_words $run]"
    if {$model_run ne $run} {
        append text ", and the envelope model's curves from the run folder [shown $model_run][label_words $model_run]"
    }
    set lines [list {*}[wrap "$text." ""] ""]
    foreach figure $figures {
        lassign $figure path caption
        lappend lines ".. figure:: plots/[file tail $path]" "" {*}[wrap "   $caption" "   "] ""
    }
    join $lines \n
}

proc wrap {text indent {width 78}} {
    set lines {}
    set line ""
    foreach word [split [string trim $text]] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line "$indent$word"
        } elseif {$line eq ""} {
            set line "$indent$word"
        } else {
            append line " $word"
        }
    }
    lappend lines $line
}

# =============================================================================
# Figures printed by the benches
# =============================================================================
# Every "name = number" line of a bench folder's logs, post.log first, so
# that a post script's figure comes ahead of a deck line of the same name.
# A name printed more than once must carry one value.

proc log_figures {folder} {
    global figure_cache
    if {[info exists figure_cache($folder)]} { return $figure_cache($folder) }
    if {![file isdirectory $folder]} { rf::fail "[shown $folder]: no such folder" }
    set figures [dict create]
    set logs 0
    foreach name {post.log command.log run.log} {
        set path [file join $folder $name]
        if {![file isfile $path]} { continue }
        incr logs
        set found [dict create]
        foreach line [split [rf::slurp $path] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
                dict lappend found $key $value
            }
        }
        dict for {key values} $found {
            if {![dict exists $figures $key]} { dict set figures $key [list $path $values] }
        }
    }
    if {$logs == 0} { rf::fail "[shown $folder]: no post.log, command.log or run.log" }
    set figure_cache($folder) $figures
}

proc has_figure {run bench where name} {
    dict exists [log_figures [bench_folder $run $bench $where]] $name
}

proc figure {run bench where name} {
    set folder [bench_folder $run $bench $where]
    set figures [log_figures $folder]
    if {![dict exists $figures $name]} {
        rf::fail "[shown $folder]: the $bench bench printed no $name"
    }
    lassign [dict get $figures $name] path values
    set values [lsort -unique $values]
    if {[llength $values] != 1} {
        rf::fail "[shown $path]: $name printed with [llength $values] values ([join $values {, }])"
    }
    set value [lindex $values 0]
    if {![rf::finite $value]} { rf::fail "[shown $path]: $name = $value is not a finite number" }
    return $value
}

# 0 for a value, 1 for a lower bound and -1 for an upper bound
proc bound_flag {run bench where name} {
    set flag [figure $run $bench $where $name]
    if {$flag != 0 && $flag != 1 && $flag != -1} {
        rf::fail "[shown [bench_folder $run $bench $where]]: $name = $flag, not 0, 1 or -1"
    }
    expr {int($flag)}
}

proc count_figure {run bench where name} {
    set value [figure $run $bench $where $name]
    if {$value < 0 || $value != floor($value)} {
        rf::fail "[shown [bench_folder $run $bench $where]]: $name = $value is not a count"
    }
    expr {int($value)}
}

proc bound_text {value flag} {
    set text [format %.2f $value]
    switch -- $flag {
        1  { return "> $text" }
        -1 { return "< $text" }
    }
    return $text
}

proc bench_run {bench} {
    global bench_runs build_run
    if {[dict exists $bench_runs $bench]} { return [dict get $bench_runs $bench] }
    return $build_run
}

proc run_words {run} {
    return "the run folder [shown $run][label_words $run], written [run_time $run]"
}

# -label says what made every run folder that the script was given
proc label_words {run} {
    global label
    if {$label ne ""} { return " ($label)" }
    return ""
}

# one text for every corner, or each corner's own
proc corner_sources {run bench corners} {
    set texts [lmap corner $corners { deck_source $run $bench $corner }]
    if {[llength [lsort -unique $texts]] == 1} { return [lindex $texts 0] }
    english [lmap text $texts corner $corners { string cat $text " at " $corner }]
}

# =============================================================================
# Closed loop and rated input
# =============================================================================

proc loop_block {} {
    global loop_corners decisions
    set transient   [bench_run transient]
    set compression [bench_run compression]
    set lines [wrap "This table is generated by doc/plots.tcl. The decisions and loop errors come from the transient bench in [run_words $transient], simulated on the [corner_sources $transient transient $loop_corners]. The thresholds, back-off and hysteresis come from the compression bench in [run_words $compression], simulated on the [corner_sources $compression compression $loop_corners]." ""]
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" \
        {*}[list_row {Corner {Loop errors} {Decision 1 (ns)} {Decision 2 (ns)} {Decision 3 (ns)} \
                      {Pin_up (dBm)} {Pin_down (dBm)} {Back-off (dB)} {Hysteresis (dB)}}]

    set notes {}
    foreach corner $loop_corners {
        set errors [count_figure $transient transient $corner loop_errors]
        set intervals [count_figure $transient transient $corner intervals]
        if {$intervals != $decisions} {
            rf::fail "[shown [bench_folder $transient transient $corner]]: $intervals intervals, the table has $decisions decisions"
        }
        set row [list $corner $errors]
        for {set k 1} {$k <= $decisions} {incr k} {
            if {[has_figure $transient transient $corner decision_${k}_ns]} {
                lappend row [format %.2f [figure $transient transient $corner decision_${k}_ns]]
            } elseif {$errors > 0} {
                lappend row none
                dict set notes missed 1
            } else {
                rf::fail "[shown [bench_folder $transient transient $corner]]: no decision_${k}_ns, and no loop error"
            }
        }

        set up   [bound_flag $compression compression $corner pin_up_bound]
        set down [bound_flag $compression compression $corner pin_down_bound]
        set p1db [bound_flag $compression compression $corner ip1db_high_bound]
        lappend row [bound_text [figure $compression compression $corner pin_up_dbm] $up] \
                    [bound_text [figure $compression compression $corner pin_down_dbm] $down]
        if {$up || $down} { dict set notes bound 1 }
        foreach {name bounded} [list backoff_db [expr {$up || $p1db}] hysteresis_db [expr {$up || $down}]] {
            if {[has_figure $compression compression $corner $name]} {
                lappend row [format %.2f [figure $compression compression $corner $name]]
            } elseif {$bounded} {
                lappend row none
                dict set notes none 1
            } else {
                rf::fail "[shown [bench_folder $compression compression $corner]]: no $name, though neither of its figures is a bound"
            }
        }
        lappend lines {*}[list_row $row]
    }
    if {[dict exists $notes missed]} {
        lappend lines {*}[wrap "A decision marked none did not happen, and the loop errors count it." ""] ""
    }
    if {[dict exists $notes bound]} {
        lappend lines {*}[wrap "A threshold marked > lies above the last level of its sweep, which never read strong, and one marked < lies below the first level, which already read strong." ""] ""
    }
    if {[dict exists $notes none]} {
        lappend lines {*}[wrap "A back-off or hysteresis marked none is not given, because a threshold or the compression point that it needs is a bound." ""] ""
    }
    join $lines \n
}

proc rated_block {} {
    global loop_corners vce_max
    set run [bench_run compression]
    set lines [wrap "This table is generated by doc/plots.tcl from the compression bench in [run_words $run], simulated on the [corner_sources $run compression $loop_corners]." ""]
    lappend lines "" ".. list-table::" "   :header-rows: 1" "" \
        {*}[list_row {Corner {High range (dBm)} {Low range (dBm)}}]
    set bounded 0
    foreach corner $loop_corners {
        set row [list $corner]
        foreach range {high low} {
            set flag [bound_flag $run compression $corner pin_vce_max_${range}_bound]
            if {$flag} { set bounded 1 }
            lappend row [bound_text [figure $run compression $corner pin_vce_max_${range}_dbm] $flag]
        }
        lappend lines {*}[list_row $row]
    }
    if {$bounded} {
        lappend lines {*}[wrap "A figure marked > is the last level of a sweep in which no collector passed $vce_max V, so the rated input lies above it, and one marked < is the first level, at which a collector had already passed it." ""] ""
    }
    join $lines \n
}

# Returns {file caption script}.
proc closed_loop_figure {} {
    global loop_corner f0 z0 ppc plot_dir decisions range_colour
    set run [bench_run transient]
    set corner $loop_corner
    set path [run_file $run transient $corner transient.dat]
    set tbl [rf::read_table $path]
    set t [rf::column $tbl time]
    set columns [lmap name {v(src) v(out) range expect} { rf::column $tbl $name }]
    if {[catch {rf::drop_repeats $t {*}$columns} cols]} { rf::fail "$path: time: $cols" }
    lassign $cols t src out rng expect
    rf::require_rows $t 3 $path

    # one fit a cycle
    set period [expr {1.0/$f0}]
    set start [lindex $t 0]
    set count [expr {int(floor(([lindex $t end] - $start)*$f0 - 1e-6))}]
    if {$count < 2} { rf::fail "$path: [format %.3g [expr {[lindex $t end] - $start}]] s holds no two cycles of [format %g $f0] Hz" }
    set times {}
    set pins {}
    set pouts {}
    set ranges {}
    set expects {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + $k*$period}]
        set mid  [expr {$from + 0.5*$period}]
        set a_src [dict get [rf::tone_fit $t $src $f0 $from 1 $ppc] amp]
        set a_out [dict get [rf::tone_fit $t $out $f0 $from 1 $ppc] amp]
        if {!($a_src > 0)} { rf::fail "$path: no input tone in the cycle from [format %.4f [expr {$from*1e9}]] ns" }
        lappend times   [expr {$mid*1e9}]
        lappend pins    [rf::db10 [expr {$a_src*$a_src/(8.0*$z0)/1e-3}]]
        lappend pouts   [rf::db10 [expr {$a_out*$a_out/(2.0*$z0)/1e-3}]]
        lappend ranges  [rf::interp $t $rng $mid "$path: range"]
        lappend expects [rf::interp $t $expect $mid "$path: expect"]
    }

    # The output panel's scale leaves out the first nanosecond, in which
    # the tone has not yet passed the chain.
    set settled {}
    foreach x $times y $pouts {
        if {$x >= 1.0} { lappend settled $y }
    }
    if {[llength $settled] == 0} { rf::fail "$path: the record ends within its first nanosecond" }
    set out_lo [expr {5*floor([tcl::mathfunc::min {*}$settled]/5.0) - 5}]
    set out_hi [expr {5*ceil([tcl::mathfunc::max {*}$settled]/5.0) + 5}]
    set in_lo  [expr {5*floor([tcl::mathfunc::min {*}$pins]/5.0) - 5}]
    set in_hi  [expr {5*ceil([tcl::mathfunc::max {*}$pins]/5.0) + 5}]

    set trace  [dict get $range_colour high]
    set wanted [dict get $range_colour low]
    set panels [list \
        [dict create settings [list "set ylabel \"Input (dBm)\"" "set yrange \[$in_lo:$in_hi\]"] \
             curves [list [dict create xs $times ys $pins title "available input power" \
                               style "lines lw 1.5 lc rgb \"$trace\""]]] \
        [dict create settings [list "set ylabel \"Output (dBm)\"" "set yrange \[$out_lo:$out_hi\]"] \
             curves [list [dict create xs $times ys $pouts title "output power into 50 ohm" \
                               style "lines lw 1.5 lc rgb \"$trace\""]]] \
        [dict create settings [list "set ylabel \"Range\"" "set yrange \[-0.25:1.25\]" \
                                   "set ytics (\"low\" 0, \"high\" 1)" "set key inside right center"] \
             curves [list [dict create xs $times ys $ranges title "at the core" \
                               style "lines lw 1.5 lc rgb \"$trace\""] \
                          [dict create xs $times ys $expects title "wanted" \
                               style "lines lw 1.5 dt 2 lc rgb \"$wanted\""]]]]

    set errors [count_figure $run transient $corner loop_errors]
    set taken {}
    for {set k 1} {$k <= $decisions} {incr k} {
        if {[has_figure $run transient $corner decision_${k}_ns]} {
            lappend taken [format %.2f [figure $run transient $corner decision_${k}_ns]]
        } else {
            lappend taken none
        }
    }
    set source [deck_source $run transient $corner]
    set name [shown $run]
    set title "Closed loop at $corner, $source\nrun $name"
    set file [file join $plot_dir closed_loop_$corner.png]
    set xrange [list 0 [format %.6g [expr {[lindex $t end]*1e9}]]]
    set caption "The closed loop at $corner against time: the available input power, the output power into 50 ohm and the range at the core's input, simulated on the $source in [run_words $run]. Each power is fitted over one 28 GHz cycle. The dashed line is the range that each interval must end in. The decisions took [english $taken] ns from the starts of their intervals, and the bench counted $errors loop [expr {$errors == 1 ? "error" : "errors"}]."
    list $file $caption [stacked_script $file $title 560 $panels $xrange]
}

proc figure_block {figures} {
    set lines [list "This figure is generated by doc/plots.tcl." ""]
    foreach figure $figures {
        lassign $figure path caption
        lappend lines ".. figure:: plots/[file tail $path]" "" {*}[wrap "   $caption" "   "] ""
    }
    join $lines \n
}

# =============================================================================
# Range logic
# =============================================================================
# The flow bench takes no corner, and sign-off files its run under tt.

proc logic_block {} {
    global flow_figures flow_power logic_where clock_hz
    set flow  [bench_run flow]
    set power [bench_run power]
    set lines [wrap "This table is generated by doc/plots.tcl from the flow bench in [run_words $flow]." ""]
    lappend lines "" ".. list-table::" "   :header-rows: 1" "   :widths: 60 20 20" "" \
        {*}[list_row {Figure Value Unit}]
    foreach {name about unit form} $flow_figures {
        lappend lines {*}[list_row [list $about [format $form [figure $flow flow $logic_where $name]] $unit]]
    }

    # the greater of the logic's corners is added
    set chain [figure $power power tt pdc_mw]
    set logic -Inf
    foreach {corner name} $flow_power {
        set value [figure $flow flow $logic_where $name]
        if {$value > $logic} { lassign [list $value $corner $name] logic logic_corner logic_name }
    }
    lappend lines {*}[wrap "The power of the amplifier comes from the power bench at tt in [run_words $power], simulated on the [deck_source $power power tt]. The range logic's is the greater of its two Liberty corners in the flow bench above, at [format %g [expr {$clock_hz/1e6}]] MHz. The two were simulated apart, and their sum is taken by hand." ""]
    lappend lines "" ".. list-table::" "   :header-rows: 1" "   :widths: 70 30" "" \
        {*}[list_row {Part {Power (mW)}}] \
        {*}[list_row [list "Amplifier, detector and boundary cells at tt, greater range (power.pdc_mw)" [number $chain]]] \
        {*}[list_row [list "Range logic, $logic_corner Liberty corner (flow.$logic_name)" [number $logic]]] \
        {*}[list_row [list "Sum" [number [expr {$chain + $logic}]]]]
    join $lines \n
}

# =============================================================================
# Datasheet
# =============================================================================

# text between ".. generated NAME begin" and ".. generated NAME end"
proc fill {text name block} {
    global datasheet
    set begin ".. generated $name begin"
    set end   ".. generated $name end"
    set first [string first $begin $text]
    set last  [string first $end $text]
    if {$first < 0 || $last < $first} {
        rf::fail "[shown $datasheet]: no markers \"$begin\" and \"$end\""
    }
    if {[string first $begin $text [expr {$first + 1}]] >= 0} {
        rf::fail "[shown $datasheet]: \"$begin\" appears twice"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    return "$head\n\n[string trimright $block]\n\n$tail"
}

# =============================================================================
# Main
# =============================================================================

# -runs takes the named benches from other run folders, for every part but
# the sign-off rows and the typical curves, and -corners sets the corners of
# the closed-loop and rated-input tables.
proc arguments {argv} {
    global usage parts
    if {[llength $argv] < 1 || [llength $argv] % 2 == 0} { rf::fail $usage }
    set build [lindex $argv 0]
    set options [dict create -core "" -model "" -runs {} -parts $parts -corners "" -out "" -label ""]
    foreach {name value} [lrange $argv 1 end] {
        if {![dict exists $options $name]} { rf::fail "unknown option $name; $usage" }
        dict set options $name $value
    }
    foreach part [dict get $options -parts] {
        if {$part ni $parts} { rf::fail "unknown part $part; the parts are [join $parts {, }]" }
    }
    if {[llength [dict get $options -parts]] == 0} { rf::fail "-parts names no part" }
    if {[llength [dict get $options -runs]] % 2} { rf::fail "-runs takes pairs of a bench and a run folder" }
    if {[dict get $options -core] eq ""} {
        dict set options -core [file join [file dirname $build] ka_driver_core]
    }
    if {[dict get $options -model] eq ""} { dict set options -model $build }

    # only the folders that the parts read must be there
    set used [list $build]
    set wanted [dict get $options -parts]
    if {"characteristics" in $wanted || "curves" in $wanted} {
        lappend used [dict get $options -core]
    }
    if {"curves" in $wanted} { lappend used [dict get $options -model] }
    set runs {}
    foreach {bench dir} [dict get $options -runs] {
        lappend used $dir
        lappend runs $bench [file normalize $dir]
    }
    foreach dir $used {
        if {![file isdirectory [file join $dir spec]]} {
            rf::fail "$dir is not a sign-off run folder (no spec folder)"
        }
    }
    foreach key {-core -model} { dict set options $key [file normalize [dict get $options $key]] }
    dict set options -runs $runs
    dict set options build [file normalize $build]
    return $options
}

proc main {argv} {
    global datasheet plot_dir build_run bench_runs label loop_corners
    set options [arguments $argv]
    set build_run  [dict get $options build]
    set bench_runs [dict get $options -runs]
    set label      [dict get $options -label]
    set wanted     [dict get $options -parts]
    if {[dict get $options -corners] ne ""} { set loop_corners [dict get $options -corners] }
    set written $datasheet
    if {[dict get $options -out] ne ""} {
        set out [file normalize [dict get $options -out]]
        set written  [file join $out datasheet.rst]
        set plot_dir [file join $out plots]
    }

    # blocks and figures
    set text [rf::slurp $datasheet]
    set figures {}
    if {"characteristics" in $wanted || "curves" in $wanted} {
        set loaded [load_runs [dict create ka_driver $build_run ka_driver_core [dict get $options -core]]]
    }
    if {"characteristics" in $wanted} {
        set text [fill $text characteristics [characteristics_block $loaded [read_pending]]]
    }
    if {"curves" in $wanted} {
        set curves [figures [dict get $loaded ka_driver] [dict get $options -model]]
        set text [fill $text curves [curves_block $curves $build_run [dict get $options -model]]]
        lappend figures {*}$curves
    }
    if {"loop" in $wanted} {
        set text [fill $text loop [loop_block]]
    }
    if {"rated-input" in $wanted} {
        set text [fill $text rated-input [rated_block]]
    }
    if {"logic" in $wanted} {
        set text [fill $text logic [logic_block]]
    }
    if {"loop-plot" in $wanted} {
        set plot [closed_loop_figure]
        set text [fill $text loop-plot [figure_block [list $plot]]]
        lappend figures $plot
    }
    if {"open-items" in $wanted} {
        set text [fill $text open-items [open_items_block [read_pending]]]
    }

    # plots
    file mkdir $plot_dir
    set parts {}
    foreach figure $figures {
        lassign $figure path caption script
        if {[catch {draw $path $script} part]} {
            foreach {done path} $parts { file delete $done }
            return -code error -errorcode $::errorCode $part
        }
        lappend parts $part $path
    }

    # nothing is replaced until every plot is drawn
    foreach {part path} $parts { file rename -force $part $path }
    set chan [open $written.part w]
    puts -nonewline $chan $text
    close $chan
    file rename -force $written.part $written
    foreach {part path} $parts {
        puts "[shown $path]  [file size $path] bytes"
    }
    puts "[shown $written]  [join $wanted {, }] filled from [shown $build_run]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} msg]} {
        if {$::errorCode ne {RF MEAS}} { set msg $::errorInfo }
        regsub -all {\s*\n\s*} $msg " " msg
        puts stderr "plots: $msg"
        exit 1
    }
}
