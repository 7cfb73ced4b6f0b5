# =============================================================================
# noise.tcl   Noise figure of the high range
# =============================================================================

source [file join [file dirname [file normalize [info script]]] rf.tcl]

set band_lo  26.5e9
set band_hi  31.5e9
set f_centre 28.0e9

# =============================================================================
# Densities
# =============================================================================
# The input-referred density is referred to the EMF of the source, so the
# noise factor is its square over 4 k T0 Rs. The source file holds the
# open-circuit noise of a lone copy of the source resistor, which must read
# a factor of exactly 1 at 290 K.

# squared EMF density of the source at T0
proc source_noise {Rs} {
    expr {4.0*$rf::k_boltzmann*$rf::T0*$Rs}
}

proc density {file column} {
    set path [rf::datafile $file]
    set tbl  [rf::read_table $path]
    set f    [rf::column $tbl frequency]
    set v    [rf::column $tbl $column]
    rf::require_rows $f 2 $path
    rf::require_increasing $f "$path: frequency"
    foreach x $v {
        if {!($x > 0)} { rf::fail "$path: $column holds $x, a density must be positive" }
    }
    list $path $f $v
}

# =============================================================================
# Measurement
# =============================================================================

rf::run noise {
    set opts [rf::options $argv {-rs 50.0}]
    set Rs [dict get $opts -rs]
    set e2 [source_noise $Rs]

    # 28 GHz
    lassign [density noise_high.dat inoise_spectrum] path f inoise
    set in28 [rf::interp $f $inoise $f_centre "$path: inoise at 28 GHz"]
    rf::figure nf28_high_db [rf::db10 [expr {$in28**2/$e2}]]

    # band
    set nf {}
    foreach v $inoise { lappend nf [rf::db10 [expr {$v**2/$e2}]] }
    set band [rf::band $f $band_lo $band_hi "$path: band"]
    rf::figure nf_min_band_high_db [lindex [rf::band_min $f $nf $band] 0]
    rf::figure nf_max_band_high_db [lindex [rf::band_max $f $nf $band] 0]

    # source check
    lassign [density noise_source.dat onoise_spectrum] path f onoise
    set on28 [rf::interp $f $onoise $f_centre "$path: onoise at 28 GHz"]
    rf::figure source_check [expr {$on28**2/$e2}]
}
