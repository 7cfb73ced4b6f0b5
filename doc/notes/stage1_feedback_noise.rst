==================================================
Resistive feedback on stage 1 and the noise figure
==================================================

Failure
   The first chain that met gain, S11 and k at all corners had 217 ohm of
   shunt feedback on stage 1. Its noise figure at 28 GHz was 7.2 dB at tt and
   9 dB at slow_hot, against 6.5 dB.

Cause
   The feedback resistor sits across the base of Q1, where the input match
   has raised the impedance to a few hundred ohms, so its noise current adds
   about 3 dB.

Fix
   Stage 1 is held by a 73 pH emitter inductance instead, which sets the real
   part of the input and the stability without noise, and keeps only 975 ohm
   of feedback. Q1 runs at 5 mA on Nx = 4, which also gives room for the
   low-range input level. The noise figure is now 3.9 dB at tt and 5.2 dB at
   slow_hot (noise bench, schematic).
