===========================================
A feedback slip did not move the model row
===========================================

Failure
   The first circuit fault planted for the envelope model drew and
   netlisted stage 3's feedback resistor Rf3 at half its width, which
   doubles it to about 240 ohm. At slow_cold the model bench on the faulted
   core read ip1db_high at -19.20 dBm and the chain's own transistors at
   -19.42 dBm, against -19.45 dBm from the compression bench on the sound
   core, so the row was still met and the fault would not have been caught.

Cause
   Stage 3 compresses at its output, where its collector current and load
   line set the limit. Halving the feedback raises its gain by a few tenths
   of a dB and barely moves that limit. A second candidate, Le3 typed as
   4 pH for 40 pH, moved the chain the other way (-16.3 dBm at slow_cold),
   because it is outside the drawn core and shifts the load of stage 2 as
   well.

Fix
   The planted fault is now stage 3's base feed R_B3 drawn and netlisted as
   one resistor unit where four in parallel belong
   (tests/faults/rb3_one_unit.patch). The base current of Q3 then drops
   four times the voltage that the mirror's reference feeds are ratioed to,
   Q3 runs at a fraction of its current, and the chain's output compression
   falls with it.
