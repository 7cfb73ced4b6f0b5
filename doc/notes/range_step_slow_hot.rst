=================================
Range step below 8 dB at slow_hot
=================================

Failure
   With r2 = 4 and r3 = 1.5 the range step was 9.0 dB at tt but 7.99 dB at
   slow_hot, and 2 of 30 mismatch samples fell below 8 dB.

Cause
   At 85 C the gain of a stage follows fT more than gm, so the same current
   ratio gives less step. The step sat at the bottom of its window.

Fix
   Stage 2 has four switched reference units (r2 = 5) and stage 3 three fixed
   units and one switched (r3 = 4/3), which lifts the step by about 1 dB and
   keeps more current in stage 3 in the low range. The step is now 8.9 to
   11.4 dB over the corners (sparam bench, schematic).
