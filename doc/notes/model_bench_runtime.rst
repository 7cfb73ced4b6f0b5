==================================================
Model bench still twice its time with the detector
==================================================

Failure
   The model bench was to take about 5 minutes a corner on one thread.
   With stage 1's low-range record cut to its four small-signal levels it
   took 1:42 for stage 1 at fast_cold, against 2:39 before, on the chain
   without the detector. With the detector at m1 it took 9.4 minutes at
   fast_cold with little else running, and 9.8 to 13.5 minutes a corner in the
   clean-clone run of ``.ci/run`` at commit 86a17a8, beside seven other
   benches (7.9 to 11.1 minutes at commit 171ea20). The planted fault
   rb3_one_unit, caught by the model bench's ip1db_high row at slow_cold
   (-21.43 dBm), runs that bench at all four corners two at a time, and
   took 1229 s of the first run's 2628 s and 1156 s of the second's 2446 s.

Cause
   The detector costs device evaluations, not time steps. Stage 2's
   high-range record at tt (16 levels, driven at m1, ``rusage all`` in
   ngspice) took 28956 time points and 94238 iterations with the detector
   and 29512 and 95055 with a stub of Cdet and its base feed in its place,
   but 69.3 s of device load against 38.6 s: the detector's 17 HBTs,
   22 MOS and 6 rppd resistors nearly double the work of every iteration
   of the extracted chain. The stage benches hold the whole chain with the
   detector, so every stage record pays it.

Tried
   - tmax of 2 ps instead of 1 ps: no gain, the steps are set by the
     truncation error.
   - trtol = 20: 15 % faster, chain figures moved by up to 0.046 dB.
   - Gear integration: slower.
   - A dwell of 0.5 ns instead of 0.75 ns: 6.5 minutes at fast_cold, but
     the chain's input P1dB moved by -0.19 dB.
   - reltol = 1e-3 instead of 1e-4: 6.7 minutes at fast_cold, but the
     chain's input P1dB moved by +0.11 dB and the low range's covered drive
     by -0.7 dB.

Fix
   None in the bench: the dwell, the levels and reltol stay, so the laws
   keep the drive they are fitted over and the figures their accuracy.
   CI's wall time is cut elsewhere: the Tcl tests run beside sign-off, and
   the compression bench is started with the first benches (its rows come
   first among the project's own). The model bench's time stays open
   against its target of about 5 minutes.
