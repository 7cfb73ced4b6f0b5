# =============================================================================
# final_report.tcl   Per-corner slack and unrouted nets into the metrics
# =============================================================================
# Sourced by the flow inside OpenROAD after its final report. The flow's
# metrics hold only the worst slack over both corners, and its route step
# stops on unrouted nets without counting them.

foreach corner $::env(CORNERS) {
    utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
    utl::metric_float "timing__hold__ws__corner:$corner"  [worst_slack -corner $corner -min]
}

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {![$net isSpecial] && $pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
utl::metric_int "route__net__unrouted" $unrouted
