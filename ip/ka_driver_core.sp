* =============================================================================
* ka_driver_core.sp   Drawn core: HBTs, MIMs, feedback, bias block
* =============================================================================
* Every HBT terminal and every MIM plate that meets a lumped network is a pin,
* so the level above can place the 5 pH terminal wiring and the networks
* between pins. The bias feeds join inside: vb1 at the bypass Cbp, where the
* noise of R_B1 is shorted, vb2 and vb3 at the base side of C12 and C23.

.subckt ka_driver_core rfin b1x cbp b1 c1 e1 m1 b2x b2 c2 e2 m2 b3x b3 c3 e3 c3x rfout
+                      vcc gnd iref1 iref2 iref3 range

* -----------------------------------------------------------------------------
* Stage 1
* -----------------------------------------------------------------------------
xq1     c1     b1     e1     gnd  npn13G2 Nx=4                 $ 5 mA at 1.25 mA/Nx, near the noise optimum, headroom for -15 dBm
xcin    rfin   b1x    cap_cmim w=8.11e-6  l=8.11e-6            $ 100 fF, series arm of the input L-match
xcbp    cbp    gnd    cap_cmim w=36.46e-6 l=36.46e-6           $ 2 pF, returns Lin to ground, 2.8 ohm at 28 GHz
xrf1    c1     f1     gnd    rppd w=1e-6 l=3.53e-6             $ 975 ohm, light feedback; the noise figure allows no more
xcf1    f1     b1     cap_cmim w=11.49e-6 l=11.49e-6           $ 200 fF, DC block of the feedback

* -----------------------------------------------------------------------------
* Stage 2
* -----------------------------------------------------------------------------
xq2     c2     b2     e2     gnd  npn13G2 Nx=4                 $ 5 mA high range, 1 mA low; carries most of the step
xc12    m1     b2x    cap_cmim w=12.86e-6 l=12.86e-6           $ 250 fF, raises the base resistance of Q2 toward R_opt
xrf2    c2     f2     gnd    rppd w=2e-6 l=1.58e-6             $ 239 ohm, holds the gain over corners and sets k
xcf2    f2     b2     cap_cmim w=11.49e-6 l=11.49e-6           $ 200 fF, DC block of the feedback

* -----------------------------------------------------------------------------
* Stage 3, two devices
* -----------------------------------------------------------------------------
xq3a    c3     b3     e3     gnd  npn13G2 Nx=6                 $ half of 12 mA at 1 mA/Nx, load line set at -40 C
xq3b    c3     b3     e3     gnd  npn13G2 Nx=6                 $ second half, a separate instance for the layout
xc23    m2     b3x    cap_cmim w=12.11e-6 l=12.11e-6           $ 222 fF, raises the base resistance of Q3 toward R_opt
xrf3    c3     f3     gnd    rppd w=2e-6 l=1.01e-6             $ 165 ohm, holds the gain and the output match
xcf3    f3     b3     cap_cmim w=11.49e-6 l=11.49e-6           $ 200 fF, DC block of the feedback
xcout   c3x    rfout  cap_cmim w=20.6e-6  l=20.6e-6             $ 640 fF, series arm of the output match

* -----------------------------------------------------------------------------
* Supply bypass
* -----------------------------------------------------------------------------
* The bench supply has up to 100 pH of wiring. The damped second capacitor
* keeps the resonance of that wiring with the bypass below Q = 1.
xcvcc   vcc    gnd    cap_cmim w=44.67e-6 l=44.67e-6           $ 3 pF, RF ground of every vcc return
xrdamp  vcc    vdamp  gnd    rppd w=20e-6 l=0.4e-6             $ 8.7 ohm, near sqrt(100 pH / 3 pF)
xcdamp  vdamp  gnd    cap_cmim w=44.67e-6 l=44.67e-6           $ 3 pF, damping branch

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
xbias   iref1  iref2  iref3  range  cbp  b2x  b3x  vcc  gnd  ka_driver_bias

.ends ka_driver_core
