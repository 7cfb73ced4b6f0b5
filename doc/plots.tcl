# =============================================================================
# plots.tcl   Datasheet plots and tables from a sign-off run
# =============================================================================

package require Tcl 8.6
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas rf.tcl]
source [file join $root benches model.tcl]

set usage "usage: tclsh doc/plots.tcl BUILD_DIR ?-core RUN_DIR? ?-model RUN_DIR?"

set datasheet  [file join $root doc datasheet.rst]
set plot_dir   [file join $root doc plots]
set pending    [file join $root signoff pending]
set configs    {ka_driver signoff/ka_driver.toml ka_driver_core signoff/ka_driver_core.toml}

set corners            {tt slow_hot fast_cold}
set compression_corner tt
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

proc finite {x} {
    expr {[string is double -strict $x] && $x == $x && abs($x) != Inf}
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
            if {$bar ne "" && ![finite $bar]} { rf::fail "$path: row $name: $key is $bar" }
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
        if {![finite $value]} { rf::fail "$path line $lineno: value \"$value\" is not a finite number" }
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

# {least typical greatest over mean}, each figure as {where value}; typical
# is the figure at tt, or the mean of the samples at tt for a mismatch row
proc spread {name values} {
    set numbers [lmap v $values {lindex $v 1}]
    set wheres  [lmap v $values {lindex $v 0}]
    set order [lsort -real -indices $numbers]
    set least    [lrange [lindex $values [lindex $order 0]] 0 1]
    set greatest [lrange [lindex $values [lindex $order end]] 0 1]
    set at [lsearch -exact $wheres tt]
    set samples [lsearch -all -regexp $wheres {^tt sample [0-9]+$}]
    if {$at >= 0} {
        set typical [lrange [lindex $values $at] 0 1]
        set mean 0
    } elseif {[llength $samples] == [llength $wheres]} {
        set typical [list "" [expr {[tcl::mathop::+ {*}$numbers]/double([llength $numbers])}]]
        set mean 1
    } else {
        rf::fail "row $name has no figure at tt (corners: [join $wheres {, }])"
    }
    if {[llength $samples] == [llength $wheres]} {
        set over "[llength $samples] samples at tt"
    } elseif {[llength $wheres] == 1} {
        set over "[lindex $wheres 0] only"
    } else {
        set over "[llength $wheres] corners"
    }
    list $least $typical $greatest $over $mean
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
        set folder [file join $run spec $bench [string map {" " _} $where]]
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
    if {[dict get $row bench] eq "model"} { return "envelope model" }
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
        lappend runs "[file tail $run] is [shown $run], written [run_time $run]"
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
                lassign [spread $row_name $row_values] least typical greatest over mean
                set source "[source_text $row [lindex $row_values 0 2] [dict get $one extracted]], $over"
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
                if {$mean} {
                    lset figures 1 "[lindex $figures 1] (mean)"
                    dict set notes mean 1
                }
            }
            lappend lines {*}[list_row [list $about [limit_text $row] {*}$figures \
                [dict get $row unit] $source [file tail [dict get $one run]] $status]]
        }
    }
    if {[dict exists $notes mean]} {
        lappend lines {*}[wrap "A typical figure marked (mean) is the mean of the samples of a mismatch row." ""] ""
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
        set lead [expr {$first ? "   * - " : "     - "}]
        set first 0
        set cell [string map {| \\|} $cell]

        # a lone punctuation mark reads as a section underline
        if {[regexp {^([[:punct:]])\1*$} $cell]} { set cell "\\$cell" }
        if {$cell eq ""} {
            lappend lines [string trimright $lead]
            continue
        }
        set wrapped [wrap $cell "" 71]
        lappend lines "$lead[lindex $wrapped 0]" {*}[lmap line [lrange $wrapped 1 end] {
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

# The netlist of a bench's figures tells whether its runs simulated the
# extracted core or the schematic.
proc bench_source {one bench} {
    set netlists {}
    foreach row [dict get $one rows] {
        if {[dict get $row bench] ne $bench} { continue }
        if {![dict exists [dict get $one values] [dict get $row name]]} { continue }
        foreach value [dict get [dict get $one values] [dict get $row name]] {
            lappend netlists [lindex $value 2]
        }
    }
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] != 1} {
        rf::fail "[shown [dict get $one run]]: no single netlist for the figures of bench $bench ($netlists)"
    }
    source_text [dict create bench $bench] [lindex $netlists 0] [dict get $one extracted]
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
    set text "These figures are generated by doc/plots.tcl from the run folder [shown $run]"
    if {$model_run ne $run} {
        append text ", and the envelope model's curves from the run folder [shown $model_run]"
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

proc arguments {argv} {
    global usage
    if {[llength $argv] < 1 || [llength $argv] % 2 == 0} { rf::fail $usage }
    set build [lindex $argv 0]
    set options [dict create -core "" -model ""]
    foreach {name value} [lrange $argv 1 end] {
        if {![dict exists $options $name]} { rf::fail "unknown option $name; $usage" }
        dict set options $name $value
    }
    set core [dict get $options -core]
    if {$core eq ""} { set core [file join [file dirname $build] ka_driver_core] }
    set model [dict get $options -model]
    if {$model eq ""} { set model $build }
    foreach dir [list $build $core $model] {
        if {![file isdirectory [file join $dir spec]]} {
            rf::fail "$dir is not a sign-off run folder (no spec folder)"
        }
    }
    list [file normalize $build] [file normalize $core] [file normalize $model]
}

proc main {argv} {
    global datasheet plot_dir
    lassign [arguments $argv] build core model_run

    # inputs
    set loaded [load_runs [dict create ka_driver $build ka_driver_core $core]]
    set open_items [read_pending]
    set figures [figures [dict get $loaded ka_driver] $model_run]
    set text [rf::slurp $datasheet]
    set text [fill $text characteristics [characteristics_block $loaded $open_items]]
    set text [fill $text curves [curves_block $figures $build $model_run]]
    set text [fill $text open-items [open_items_block $open_items]]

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
    set chan [open $datasheet.part w]
    puts -nonewline $chan $text
    close $chan
    file rename -force $datasheet.part $datasheet
    foreach {part path} $parts {
        puts "[shown $path]  [file size $path] bytes"
    }
    puts "[shown $datasheet]  filled from [shown $build]"
}

if {[catch {main $argv} msg]} {
    if {$::errorCode ne {RF MEAS}} { set msg $::errorInfo }
    regsub -all {\s*\n\s*} $msg " " msg
    puts stderr "plots: $msg"
    exit 1
}
