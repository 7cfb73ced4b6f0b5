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
xrf1    c1     f1     gnd    rppd w=1e-6 l=2.35e-6             $ 674 ohm, light feedback; the noise figure allows no more
xcf1    f1     b1     cap_cmim w=11.49e-6 l=11.49e-6           $ 200 fF, DC block of the feedback

* -----------------------------------------------------------------------------
* Stage 2, two devices
* -----------------------------------------------------------------------------
* C12 is small on purpose: the light coupling spends the chain's spare gain
* ahead of Q2 and keeps Q2's base swing down.
xq2a    c2     b2     e2     gnd  npn13G2 Nx=6                 $ half of 5.7 mA at 0.48 mA/Nx; the low density makes the gain follow the range current
xq2b    c2     b2     e2     gnd  npn13G2 Nx=6                 $ second half, its own mismatch draw
xc12    m1     b2x    cap_cmim w=7.61e-6  l=7.61e-6            $ 88 fF, light coupling into Q2, sets the gain ahead of Q2
xrf2    c2     f2     gnd    rppd w=4e-6 l=1.56e-6             $ 119 ohm, holds the gain over corners and sets k
xcf2    f2     b2     cap_cmim w=11.49e-6 l=11.49e-6           $ 200 fF, DC block of the feedback

* -----------------------------------------------------------------------------
* Stage 3, two devices
* -----------------------------------------------------------------------------
xq3a    c3     b3     e3     gnd  npn13G2 Nx=8                 $ half of 14.9 mA at 0.93 mA/Nx; 11.7 mA at -40 C sets the class-A limit on about 30 ohm
xq3b    c3     b3     e3     gnd  npn13G2 Nx=8                 $ second half, a separate instance for the layout
xc23    m2     b3x    cap_cmim w=6.53e-6  l=6.53e-6            $ 65 fF, raises the base resistance of Q3 toward Q2's load, and a little past it
xrf3    c3     f3     gnd    rppd w=4e-6 l=1.59e-6             $ 121 ohm, holds the gain and the output match
xcf3    f3     b3     cap_cmim w=11.49e-6 l=11.49e-6           $ 200 fF, DC block of the feedback
xcout   c3x    rfout  cap_cmim w=25.31e-6 l=25.31e-6           $ 965 fF, DC block, 5.9 ohm at 28 GHz against the series line
xcsh    rfout  gnd    cap_cmim w=11.57e-6 l=11.57e-6           $ 203 fF, shunt arm of the step-down output match

* -----------------------------------------------------------------------------
* Supply bypass
* -----------------------------------------------------------------------------
* The supply has 0 to 100 pH of wiring. From 5 to 10 pH it resonates with
* Cvcc near 29 to 41 GHz, where sqrt(L / Cvcc) is 1.3 to 1.8 ohm; 100 pH
* resonates with the whole 13.2 pF near 4.4 GHz, where sqrt(L / C) is
* 2.8 ohm. Rdamp near 2 ohm, behind a Cdamp well above Cvcc, damps both, and
* holds the range step at 28 GHz at 8.20 dB or more over that wiring at every
* corner (least at slow_hot with 5 pH).
xcvcc   vcc    gnd    cap_cmim w=44.67e-6 l=44.67e-6           $ 3 pF, RF ground of every vcc return
xrdamp  vcc    vdamp  gnd    rppd w=100e-6 l=0.5e-6            $ 2 ohm, between sqrt(L / C) of both resonances; l at the PCell minimum
xcdamp1 vdamp  gnd    cap_cmim w=50e-6 l=44.67e-6              $ 3.4 pF, under Rdamp; one cmim holds at most 8 pF
xcdamp2 vdamp  gnd    cap_cmim w=50e-6 l=44.67e-6              $ 3.4 pF, beside Cdamp1
xcdamp3 vdamp  gnd    cap_cmim w=51.73e-6 l=44.67e-6           $ 3.5 pF, beside Cvcc in the space that Rdamp's width leaves

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
xbias   iref1  iref2  iref3  range  cbp  b2x  b3x  vcc  gnd  ka_driver_bias

.ends ka_driver_core
