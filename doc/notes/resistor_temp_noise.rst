===================================
Noise source at 290 K read as 317 K
===================================

Failure
   The first noise bench put ``temp=16.85`` on the 50 ohm source resistor.
   Its own noise density, printed against 4kT0R, read 1.093 instead of 1, so
   the source was at about 317 K and the noise figure read 0.2 to 0.4 dB low.

Cause
   ngspice 45 gives a resistor with an instance ``temp`` the thermal noise of
   a wrong temperature. An instance ``dtemp`` and the circuit ``.temp`` are
   right. The same fault shows in the measurement tests, where a 6 dB
   attenuator at ``temp=16.85`` reads an NF of 6.41 dB; that case stays as a
   listed miss.

Fix
   The noise bench reads the circuit temperature from the noise of a lone
   resistor and sets the source and check resistors to 290 K with ``alter
   ... dtemp``. The printed ``source_check`` now reads 1.000 at every corner.
