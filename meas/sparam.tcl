# =============================================================================
# sparam.tcl   S-parameter figures of both ranges
# =============================================================================

source [file join [file dirname [file normalize [info script]]] rf.tcl]

set band_lo   26.5e9
set band_hi   31.5e9
set f_centre  28.0e9
set stab_lo    1.0e9
set stab_hi   60.0e9
set GHz        1e9

# =============================================================================
# One range
# =============================================================================

proc measure_range {range} {
    global band_lo band_hi f_centre stab_lo stab_hi GHz
    set path [rf::datafile sparam_$range.dat]
    set tbl  [rf::read_table $path]
    set f    [rf::column  $tbl frequency]
    set S11  [rf::ccolumn $tbl S_1_1]
    set S21  [rf::ccolumn $tbl S_2_1]
    set S12  [rf::ccolumn $tbl S_1_2]
    set S22  [rf::ccolumn $tbl S_2_2]
    rf::require_rows $f 2 $path
    rf::require_increasing $f "$path: frequency"

    # levels, k and |delta|
    set gain {}; set s11db {}; set s22db {}; set k {}; set delta {}
    foreach s11 $S11 s21 $S21 s12 $S12 s22 $S22 {
        lappend gain  [rf::db20 [rf::cabs $s21]]
        lappend s11db [rf::db20 [rf::cabs $s11]]
        lappend s22db [rf::db20 [rf::cabs $s22]]
        lassign [rf::rollett $s11 $s21 $s12 $s22] kk dd
        lappend k $kk
        lappend delta $dd
    }

    # worst values
    set band [rf::band $f $band_lo $band_hi "$path: band"]
    set stab [rf::band $f $stab_lo $stab_hi "$path: stability range"]

    lassign [rf::band_min $f $gain  $band] gmin gmin_f
    lassign [rf::band_max $f $gain  $band] gmax
    lassign [rf::band_max $f $s11db $band] s11max s11max_f
    lassign [rf::band_max $f $s22db $band] s22max s22max_f
    lassign [rf::band_min $f $k     $stab] kmin kmin_f
    lassign [rf::band_max $f $delta $stab] dmax dmax_f
    set g28 [rf::interp $f $gain $f_centre "$path: gain at 28 GHz"]
    set glo [rf::interp $f $gain $band_lo "$path: gain at the lower band edge"]
    set ghi [rf::interp $f $gain $band_hi "$path: gain at the upper band edge"]

    # figures
    rf::figure gain_min_${range}_db  $gmin
    rf::figure gain_min_${range}_ghz [expr {$gmin_f/$GHz}]
    rf::figure gain_max_${range}_db  $gmax
    rf::figure gain28_${range}_db    $g28
    rf::figure s11_max_${range}_db   $s11max
    rf::figure s11_max_${range}_ghz  [expr {$s11max_f/$GHz}]
    rf::figure s22_max_${range}_db   $s22max
    rf::figure s22_max_${range}_ghz  [expr {$s22max_f/$GHz}]
    rf::figure k_min_${range}        $kmin
    rf::figure k_min_${range}_ghz    [expr {$kmin_f/$GHz}]
    rf::figure delta_max_${range}    $dmax
    rf::figure delta_max_${range}_ghz [expr {$dmax_f/$GHz}]

    if {$range eq "high"} {
        set bw [rf::bw3db $f $gain $f_centre "$path: 3 dB bandwidth"]
        rf::figure bw3db_high_ghz [expr {$bw/$GHz}]
    }
    list $g28 $glo $ghi
}

# =============================================================================
# Measurement
# =============================================================================

# The step is also printed at both band edges, where the current-dependent
# capacitances of the switched stages tilt it.
rf::run sparam {
    lassign [measure_range high] g28_high glo_high ghi_high
    lassign [measure_range low]  g28_low  glo_low  ghi_low
    rf::figure step_db    [expr {$g28_high - $g28_low}]
    rf::figure step_lo_db [expr {$glo_high - $glo_low}]
    rf::figure step_hi_db [expr {$ghi_high - $ghi_low}]
}
