=====================================================
The fitted laws did not reach the chain's 1 dB point
=====================================================

Failure
   With each law fitted only up to 1 dB of input past its own stage's 1 dB
   point, the model bench could judge the high range only up to -16.65 dBm
   at tt, a hair before the chain's 1 dB point, and the low range only up to
   -5.6 dBm, far before it. Beyond that, a law is extrapolated, and stage 1's
   law read 0.25 to 0.58 dB high there.

Cause
   Stage 3 sets the chain's compression in the high range, so the chain
   reaches its 1 dB point with stage 3 near its own. In the low range,
   stage 2 expands by about 5 dB and makes up for stage 1's compression, so
   the chain compresses with stage 1 several dB past its own 1 dB point.

Fix
   Every law is fitted to every level of its stage bench, and the model is
   searched for its 1 dB point only where every stage stays within the
   levels its law was fitted to. The model_fit row still judges the error
   over the levels up to 1 dB past each stage's own compression, and the
   bench prints the error over all levels as well. At tt the error over all
   levels is 0.095 dB at worst (stage 2, low range).
