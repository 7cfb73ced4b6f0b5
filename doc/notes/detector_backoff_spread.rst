==============================================
Back-off of the upper threshold over corners
==============================================

Failure
   With the upper threshold placed 4.1 dB below the high range's input
   P1dB at tt, the back-off reads 1.7 dB at slow_hot, 2.8 dB at slow_cold
   and 7.5 dB at fast_cold, against the 2.5 to 6.5 dB asked at every corner
   (stepped 28 GHz tone on the whole chain, extracted core, 0.5 dB steps of
   2 ns, the trip taken where vdet reaches vrep, P1dB from the compression
   bench before the detector was added).

Cause
   The threshold is PTAT at m1, as planned, but stage 1's voltage gain to
   m1 is not the same at every corner: 14.3 dB at tt, 15.7 dB at fast_cold,
   13.1 dB at slow_cold and 12.7 dB at slow_hot. At -40 C the threshold at
   m1 is nearly the same at slow_cold and fast_cold, and their back-offs
   differ by 4.7 dB, of which 2.6 dB is that gain and 1.8 dB the two
   corners' own P1dB. No temperature law of the threshold can bring that
   pair inside a 4 dB window, and the PTAT law puts slow_hot a further
   1.1 dB below slow_cold.

Fix
   None in the detector. The threshold ratios put tt at 4.1 dB and split
   the misses about evenly between slow_hot and fast_cold. Closing the
   window needs either a wider back-off budget or a threshold that follows
   the stage-1 gain, for example a replica of stage 1's gain in the
   reference, which is left to the plan.
