=====================================================
The core's sign-off was skipped behind a failing one
=====================================================

Failure
   ``make signoff`` signed off the configurations one after another and
   stopped at the first that failed. While the top level failed (a planted
   fault's patch no longer applied to ip/ka_driver.sp once the detector was
   added), ka_driver_core was never run, and its core_bias bench, which
   includes the top level's fixture, failed unseen: ngspice stopped on an
   undefined parameter vddd.

Cause
   The fixture powers the logic boundary cells from vddd, which the
   specification's corners set, but the core's own configuration has its
   own corners and set no vddd.

Fix
   Every configuration is now signed off and the target fails at the end
   if any failed. The core's corners set vddd to their vdd, and the planted
   patch was made again on the current netlist. In the clean-clone run of
   ``.ci/run`` at commit 171ea20, ka_driver_core reads SIGNOFF PASS
   (stage1_shift 0.040 % at tt) and every planted fault of the top level is
   caught.
