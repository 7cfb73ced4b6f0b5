* =============================================================================
* ka_driver.sp   Top level: core, networks, detector, logic boundary
* =============================================================================
* The kit's standard cells (sg13g2_buf_*) come from the sign-off header.
* The strap resistances (strap_b1 to strap_e3) come from the RC extraction
* of the drawn core, which make extract writes.
.include build/extracted/ka_driver_core.straps.sp
.include ip/passives.sp
.include ip/input_match.sp
.include ip/interstage.sp
.include ip/output_match.sp
.include ip/ka_driver_detector.sp

.subckt ka_driver rfin rfout vcc vddd gnd iref1 iref2 iref3 irefd range_sel sel_high strong

* -----------------------------------------------------------------------------
* Drawn core
* -----------------------------------------------------------------------------
xcore   rfin b1x cbp b1 c1 e1 m1 b2x b2 c2 e2 m2 b3x b3 c3 e3 c3x rfout
+       vcc gnd iref1 iref2 iref3 range_core  ka_driver_core

* -----------------------------------------------------------------------------
* HBT terminal wiring, strap resistance and 5 pH each
* -----------------------------------------------------------------------------
* Stages 2 and 3 are two devices side by side, so one terminal inductance
* carries both; that is the pessimistic case against two in parallel.
xtb1    b1    b1x    terminal  r={strap_b1}
xtc1    c1    c1x    terminal  r={strap_c1}
xte1    e1    e1d    terminal  r={strap_e1}
xtb2    b2    b2x    terminal  r={strap_b2}
xtc2    c2    c2x    terminal  r={strap_c2}
xte2    e2    e2d    terminal  r={strap_e2}
xtb3    b3    b3x    terminal  r={strap_b3}
xtc3    c3    c3w    terminal  r={strap_c3}
xte3    e3    e3d    terminal  r={strap_e3}

* -----------------------------------------------------------------------------
* Networks
* -----------------------------------------------------------------------------
* The extracted core puts 12.0, 15.0 and 16.7 fF on c1, c2 and c3 (straps
* and wiring). Lco and the line of interstage 1 are centred with it, and set
* the high range's upper band edge at slow_hot; 8 % on any element of
* interstage 2 moves that edge by 0.02 dB at most.
xle1    e1d   gnd         inductor_q15 l=73p
xin     b1x   cbp         input_match  lin=420p
xis1    c1x   m1   vcc gnd interstage  lc=255p z0=87  deg=35 lb=530p   $ 600 pH before the detector; tunes out its 8 fF at m1
xis2    c2x   m2   vcc gnd interstage  lc=700p z0=29  deg=5.3 lb=720p  $ near real at Q2's collector, 39 ohm at 28 GHz
xout    c3w   c3x  vcc gnd output_match lco=325p z0=28 deg=5.7  $ with Csh, about 20 ohm at Q3; Lco tunes out c3 with its 16.7 fF

* Emitter inductances of stages 2 and 3. They keep Q2 and Q3 close to class A
* in the high range, where the gain then compresses without expanding first.
* Q3 takes the larger one, so that its gain does not ride on its class-AB
* current and the chain loses 1 dB before the collectors pass 1.6 V at 1.26 V
* and -40 C. That raises the range step, and Le2 brings it back to centre.
xle2    e2d   gnd         inductor_q15 l=30p        $ 5.3 ohm at 28 GHz, near 1/gm of Q2 in the high range; more costs S11 margin
xle3    e3d   gnd         inductor_q15 l=40p        $ 7 ohm at 28 GHz, about four times 1/gm of Q3

* -----------------------------------------------------------------------------
* Power detector at m1
* -----------------------------------------------------------------------------
xdet    m1    sel_det  strong_det  irefd  vcc  gnd  ka_driver_detector

* -----------------------------------------------------------------------------
* Logic boundary
* -----------------------------------------------------------------------------
* The range logic is a standard-cell block on vddd. Its outputs reach the
* core's range inverter and the detector's threshold switch through the
* kit's buffers, and the comparator drives a real cell input on the logic's
* side. The wires between the blocks keep an estimate of 20 fF each.
xbrange   range_core  range_sel   vddd  gnd  sg13g2_buf_4    $ about 40 fF of range-inverter gates and the wire
xbsel     sel_det     sel_high    vddd  gnd  sg13g2_buf_1    $ threshold switch gates of the detector
xbstrong  strong      strong_det  vddd  gnd  sg13g2_buf_1    $ first cell of the logic that the comparator sees
Cw_range   range_core  gnd  20f
Cw_sel     sel_det     gnd  20f
Cw_strong  strong_det  gnd  20f

* -----------------------------------------------------------------------------
* RF port wiring
* -----------------------------------------------------------------------------
* The extraction of the core ends at its pins, so the wiring on to the rfin
* and rfout pads keeps its estimate.
Cw_rfin    rfin   gnd  5f
Cw_rfout   rfout  gnd  5f

.ends ka_driver
