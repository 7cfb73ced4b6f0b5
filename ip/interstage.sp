* =============================================================================
* interstage.sp   Collector resonator, line section and base resonator
* =============================================================================
* The series MIM in front of the next base is in the core. Lc tunes out the
* collector susceptance and feeds the collector; Lb tunes out what is left of
* the base and series MIM at the far end of the line. Both return to vcc.

.subckt interstage c m vcc gnd lc=250p z0=100 deg=20 lb=250p
xlc      c    vcc       inductor_q15 l={lc}
xline    c    m    gnd  line_q15     z0={z0} deg={deg}
xlb      m    vcc       inductor_q15 l={lb}
.ends interstage
