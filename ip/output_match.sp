* =============================================================================
* output_match.sp   Collector inductor and series line of the output match
* =============================================================================
* Cout, the DC block, and the shunt MIM at rfout are in the core. With the
* series line they step 50 ohm down to the load line of Q3, and Lco tunes out
* the collector susceptance and feeds Q3.

.subckt output_match c x vcc gnd lco=150p z0=35 deg=10
xlco     c    vcc       inductor_q15 l={lco}
xline    c    x    gnd  line_q15     z0={z0} deg={deg}
.ends output_match
