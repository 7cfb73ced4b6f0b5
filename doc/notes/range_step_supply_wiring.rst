=================================================
Range step under 8 dB with little supply wiring
=================================================

Failure
   The row range_step_wiring (S-parameter bench, extracted core, detector
   schematic, vcc and vddd each through 0 to 100 pH with 0 or 0.2 ohm) read
   7.36 dB at slow_hot with 7 pH and no resistance, against 8 dB; 8 of its
   72 values lay under 8 dB, at slow_hot, slow_cold and tt, all with 5 to
   10 pH. The row range_step, which runs with 100 pH alone, read 9.59 dB.

Cause
   The vcc bypass was 3 pF, with a second 3 pF behind 8.7 ohm, damped for
   100 pH only. With 5 to 10 pH the wiring resonates with the 3 pF at 30 to
   38 GHz, where sqrt(L/C) is only 1.3 to 1.8 ohm, so 8.7 ohm left that
   resonance lightly damped. Every collector feed returns through vcc, so
   the stages coupled through the peak of its impedance: the high range's
   gain at 28 GHz fell and the low range's rose.

Attempts
   Each on copies of the extracted netlist with the bypass values edited,
   S-parameter bench over the whole wiring and compression bench at every
   corner; the listed misses are compared with the design before the fix
   (backoff -0.36 dB at slow_hot, 1.52 dB at slow_cold, 2.74 dB at tt).

   * Rdamp 2 ohm, Cdamp 6.7 pF: least step 8.16 dB, but backoff at
     slow_cold 1.42 dB, worse by 0.100 dB where a tenth of its miss is
     0.098 dB: failed.
   * Rdamp 1.3 and 1.6 ohm, Cdamp 8 pF: least step 8.32 and 8.25 dB, but
     backoff at tt 2.52 and 2.55 dB, at the edge of its window: not taken.
   * Rdamp 2 ohm, Cdamp 10.3 pF: least step 8.19 dB, backoff -0.48 dB at
     slow_hot, 1.47 dB at slow_cold, 2.62 dB at tt; expansion_low and
     collector_peak_low lower at every corner: taken.

   Any bypass that damps the 5 to 10 pH resonance also lowers the step
   with 100 pH, from 9.59 dB to about 9.1 dB at slow_hot, since the old
   bypass's capacitive 2 ohm at 28 GHz had raised it. With an ideal supply
   the step at slow_hot is 8.77 dB, and no bypass tried lifted the least
   step over the wiring above 8.33 dB.

Fix
   Cvcc stays 3 pF; Rdamp is rppd 100 um by 0.5 um (2 ohm), between
   sqrt(L/C) of the small-wiring resonance and of 100 pH against the whole
   bypass, behind Cdamp1 to Cdamp3 (10.2 pF in all, as one cmim holds at
   most 8 pF). Rdamp's width sets the bypass column at 102.4 um, and
   Cdamp3 fills the space beside Cvcc, so the core grows from 441.7 um to
   498.2 um in width and keeps its height.

   Drawn and extracted, in the clean-clone run of .ci/run at commit
   3b564b6: range_step_wiring 8.20 dB at worst (slow_hot, 5 pH, no
   resistance), 10.53 dB at most (fast_cold, no wiring); range_step
   9.14 dB at worst (slow_hot); gain_high_wiring 14.47 dB (slow_hot, 2 pH).
   Backoff -0.48 dB at slow_hot, 1.47 dB at slow_cold, 2.61 dB at tt and
   5.72 dB at fast_cold; expansion_low 4.14 dB and collector_peak_low
   2.05 V at worst (fast_cold), each lower than before at every corner.

   The first drawing joined the top plates of Cdamp1 and Cdamp2 with a
   TopMetal1 bar 1.0 um high, which the kit's deck failed where it crosses
   the gap between the two MIMs (TM1.a, 1.64 um least width); the bar is
   1.8 um high.

   With the bypass drawn, the transient bench's operating point at
   slow_hot was lost under KLU; the design failure note "Operating point
   lost under KLU at slow_hot" gives its cause and fix.
