===========================================================
High range under 14 dB at its band edge with little wiring
===========================================================

Failure
   The benches fed vcc and vddd through 100 pH and 0.2 ohm only, the
   greatest wiring that the pin table allows. With less, the least
   high-range gain in band fell under 14 dB at slow_hot: 13.92 dB with
   2 pH and no resistance on each supply, 13.95 dB with no wiring and
   13.97 dB with 0.2 ohm alone, against 14.10 dB with 100 pH and 0.2 ohm
   (sparam bench, extracted core, signoff sim at commit 154046e).

Cause
   The redrawn stage straps raised the extracted capacitance of c1, c2 and
   c3 from 6.0, 8.9 and 10.0 fF to 12.0, 15.0 and 16.7 fF, and the networks
   were not centred again. At slow_hot the high range then peaked near
   25.5 GHz and fell about 3.9 dB to 31.5 GHz, so the upper band edge set
   the least gain. The 100 pH of the benches lifted that edge by about
   0.15 dB through the supply bypass, and no bench ran with less.

Fix
   Lco is 325 pH in place of 350 pH: 350 pH resonates with about 92 fF at
   28 GHz, and 325 pH with that and the 6.7 fF that the straps added at
   c3. The line of interstage 1 is 35 degrees long in place of 39. 8 % on
   any element of interstage 2 moves the band edge by 0.02 dB at most, so
   it keeps its values. The row gain_high_wiring holds the least gain at
   every corner with each supply through 0, 2, 5, 7, 10, 15, 20, 50 and
   100 pH, each with 0 and 0.2 ohm. In the run of ``.ci/run`` at commit
   0ecb79d the least gain is 14.76 dB at slow_hot with 100 pH, and
   14.33 dB over the wiring (slow_hot, 5 pH and no resistance), and every
   row that held still holds. The same runs give a range step at 28 GHz
   under 8 dB with 5 to 10 pH (7.36 dB at slow_hot with 7 pH and no
   resistance), which no row judges and which is not mended. The
   S-parameter deck also ties every node to ground through 1 Tohm, as the
   KLU benches do, because its operating point needed gmin stepping, most
   of each run's time.

Tried
   The first ran in a whole ``signoff run --only spec``; the others on
   copies of the S-parameter and compression decks of a run folder with
   their network lines changed, over the wiring and at slow_hot (at tt
   where given), with the limit that no listed miss may lose more than 0.1.

   - The line of interstage 1 at 36 degrees alone: 14.20 dB over the
     wiring, but the back-off at slow_hot read -0.90 dB against -0.72 dB.
     The gain at 28 GHz rose by 0.2 dB, so the high range's P1dB fell by
     as much, while the upper threshold stayed on the same step of the
     sweep.
   - The line at 36 degrees with Le2 at 33 pH: the compression bench lost
     its operating point at slow_hot (time step too small in the transient
     fallback).
   - The line at 35 degrees with Le2 at 36 pH: 14.19 dB over the wiring,
     back-off -0.71 dB at slow_hot and 2.74 dB at tt; less margin than the
     fix, and it moves an inductance that no strap detuned.
   - Lco at 325 pH with the line at 36 degrees: 14.24 dB, back-off -0.81 dB
     at slow_hot.
   - Lco at 300 pH with the output line at 5.0 degrees: back-off -0.47 dB
     at slow_hot and 3.37 dB at tt, but 14.11 dB over the wiring.
   - Lin at 386 pH, Lco at 322 pH and Le2 at 34 pH: 14.04 dB over the
     wiring.
