==========================================
Probe currents spoiled the operating point
==========================================

Failure
   The first interstage stability bench switched its AC probe currents with
   ``alter @iprobe1[acmag] = 1``. Every operating point after it failed with
   "timestep too small", and no impedance was written.

Cause
   In ngspice 45 that form of alter on a current source leaves the next
   operating point unable to converge with the HBT self-heating models. The
   plain form ``alter iprobe1 acmag = 1`` does not.

Fix
   The bench uses the plain form. A failed operating point still voids the
   run, because the measurement needs all twelve impedance files.
