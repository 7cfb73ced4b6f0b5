============================================
Stage straps' resistance left out of benches
============================================

Failure
   The benches carried 5 pH and no resistance at each HBT terminal. Counted
   from the kit's RC extraction of the drawn core, the straps between the
   stage HBTs and their pins were 1.63 ohm at each emitter, 2.00 ohm at
   each collector and 0.40 ohm at each base, and the least high-range gain
   in band fell from 14.74 dB to 11.50 dB at slow_hot, 12.37 dB at
   slow_cold and 13.73 dB at tt (sparam bench, extracted core, no
   mismatch).

Cause
   Each stage's straps rose 17 um from its HBTs to the top edge: the
   emitter on 1.8 um of Metal3 over 12 Via2 cuts, the collector on 1.4 um
   of Metal2 over 6 Via1 cuts, the base on 1.4 um of Metal4. The emitter
   strap degenerates its stage at 28 GHz, most of all stage 3, and lowers
   its current against the mirror's reference units, whose emitters run
   straight into the ground plane. The core's sign-off extraction holds no
   resistance, and the RC extraction joins every npn13G2 terminal straight
   to its pin and hangs the strap from the pin as a stub, so no bench saw
   the straps in series.

Fix
   ``make extract`` also extracts the core with resistance, and
   layout/straps.tcl places the resistance from each stage pin to the far
   end of its stub in series at that HBT terminal, in every bench. The
   emitter strap now stands on the HBTs' own Metal2 emitter bars and rises
   on Metal2 to Metal5, 5.9 to 9.4 um wide, so no via lies in its path. The
   collector strap rises 1.5 um beside it on Metal2 to Metal4 from a field
   of Via1, on a Metal1 plate that joins both HBTs' collector bars. The
   base strap is 2.8 um wide, and Rf lies 1 um beyond the collector strap.
   The extraction then gives 0.09 to 0.15 ohm at the emitters, 0.22 ohm at
   the bases and 0.30 to 1.19 ohm at the collectors, and the least gain is
   14.10 dB at slow_hot (same bench). The wider straps add capacitance:
   with the straps' resistance set to zero, the new layout gives 14.32 dB
   at slow_hot against 14.74 dB on the old one.

Tried
   - Straps on Metal2 to Metal5 side by side 0.3 um apart, with Metal3 and
     Metal2 bars along every HBT: 0.20 to 0.40 ohm at the emitters, but 13
     to 20 fF from collector to emitter (1.8 to 3.5 fF before) and
     12.94 dB at slow_hot.
   - The emitter strap over the right HBT, beyond Rf: 0.31 ohm at e3, and
     a 20 um path along the bars for the left HBT's emitter current.
   - Rf under the collector strap: 2 fF from collector to Rf's far end,
     where 5 fF costs 0.31 dB at stage 3 (14.02 dB at slow_hot).
   - Lco of 325 pH, re-centred for the 7 fF that the straps add at c3:
     14.26 dB at slow_hot, but the compression bench's operating point
     failed at slow_hot.
   - Taking only the resistor that meets the pin, as a first reading of
     the extraction did: it leaves out the vias at the strap's foot, and a
     strap on several metals meets its pin through several resistors.
