# meas/noise.tcl -- noise figure of ka_driver, high range
#
# Post step of the noise bench.  Reads
#   $SIGNOFF_DIR/noise_high.dat    frequency, inoise_spectrum: input-referred
#       noise density (V/sqrt(Hz)) referred to the EMF of the Rs source, whose
#       resistor is at T0 = 290 K
#   $SIGNOFF_DIR/noise_source.dat  frequency, onoise_spectrum: open-circuit
#       noise density of a lone copy of that resistor at 290 K
# and prints
#   nf28_high_db         = 10 log10( inoise(28 GHz)^2 / (4 k T0 Rs) )
#   nf_min_band_high_db, nf_max_band_high_db   least and greatest over 26.5-31.5 GHz
#   source_check         = onoise_source(28 GHz)^2 / (4 k T0 Rs)   (1 when right)
# Densities are interpolated linearly in frequency.  Option: -rs OHMS (50).

source [file join [file dirname [file normalize [info script]]] rf.tcl]

set band_lo  26.5e9
set band_hi  31.5e9
set f_centre 28.0e9

# Noise of the source resistor at T0, per hertz, as a squared EMF density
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

rf::run noise {
    set opts [rf::options $argv {-rs 50.0}]
    set Rs [dict get $opts -rs]
    set e2 [source_noise $Rs]

    lassign [density noise_high.dat inoise_spectrum] path f inoise
    set in28 [rf::interp $f $inoise $f_centre "$path: inoise at 28 GHz"]
    rf::figure nf28_high_db [rf::db10 [expr {$in28**2/$e2}]]

    set nf {}
    foreach v $inoise { lappend nf [rf::db10 [expr {$v**2/$e2}]] }
    set band [rf::band $f $band_lo $band_hi "$path: band"]
    rf::figure nf_min_band_high_db [lindex [rf::band_min $f $nf $band] 0]
    rf::figure nf_max_band_high_db [lindex [rf::band_max $f $nf $band] 0]

    lassign [density noise_source.dat onoise_spectrum] path f onoise
    set on28 [rf::interp $f $onoise $f_centre "$path: onoise at 28 GHz"]
    rf::figure source_check [expr {$on28**2/$e2}]
}
