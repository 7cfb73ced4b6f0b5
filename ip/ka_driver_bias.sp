* =============================================================================
* ka_driver_bias.sp   Reference mirrors and range switch of the chain
* =============================================================================
* Every reference unit is an npn13G2 Nx=1 at its stage's current density, so
* each mirror ratio N is an area ratio. Each unit is diode-connected through
* its own feed R_BR = N*R_B, so the base-current drops of unit and stage
* match. All resistors are one rppd unit RU (w=1u l=7.51u, 2.0 kohm typical)
* in series or parallel, so the ratios hold at every corner, heads included.
* Units are separate instances because the kit draws HBT mismatch per
* instance and copies made with m share one draw.

.subckt ka_driver_bias iref1 iref2 iref3 range vb1 vb2 vb3 vcc gnd

* -----------------------------------------------------------------------------
* Range inverter
* -----------------------------------------------------------------------------
* rangeb is high in the low range and closes the emitter switches.
xinvp   rangeb  range   vcc   vcc  sg13_lv_pmos w=24u  l=0.13u ng=8  as=5.61p  ad=4.56p  ps=33.74u pd=27.04u  $ pulls up about 2 pF of switch gates
xinvn   rangeb  range   gnd   gnd  sg13_lv_nmos w=8u   l=0.13u ng=4  as=2.24p  ad=1.52p  ps=14.24u pd=9.52u   $ light load on the 1 kohm range drive

* -----------------------------------------------------------------------------
* Stage 1 mirror, N = 4, not switched
* -----------------------------------------------------------------------------
xq1f    iref1   b1f     gnd   gnd  npn13G2 Nx=1                       $ 1.25 mA, density of Q1 (5 mA on Nx=4)
xr1f1   iref1   n1f1    gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR1 = 4 kohm = 4 x R_B1
xr1f2   n1f1    b1f     gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR1, second RU
xr1ba   iref1   vb1     gnd   rppd w=1e-6 l=7.51e-6                   $ R_B1 = 1 kohm, two RU in parallel
xr1bb   iref1   vb1     gnd   rppd w=1e-6 l=7.51e-6                   $ R_B1, second RU
xc1     iref1   gnd     cap_cmim w=40e-6 l=40e-6                      $ 2.4 pF, keeps RF off the reference

* -----------------------------------------------------------------------------
* Stage 2 mirror, N = 12, one fixed and five switched units (r2 = 6)
* -----------------------------------------------------------------------------
xq2f    iref2   b2f     gnd   gnd  npn13G2 Nx=1                       $ 0.475 mA, density of Q2 (5.7 mA on 2 x Nx=6)
xr2f1   iref2   n2f1    gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR2 = 6 kohm = 12 x R_B2
xr2f2   n2f1    n2f2    gnd   rppd w=1e-6 l=7.51e-6
xr2f3   n2f2    b2f     gnd   rppd w=1e-6 l=7.51e-6

xq2s1   iref2   b2s1    e2s1  gnd  npn13G2 Nx=1                       $ switched unit, as the fixed one
xr2s11  iref2   n2s11   gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR2
xr2s12  n2s11   n2s12   gnd   rppd w=1e-6 l=7.51e-6
xr2s13  n2s12   b2s1    gnd   rppd w=1e-6 l=7.51e-6
xm2s1   e2s1    rangeb  gnd   gnd  sg13_lv_nmos w=120u l=0.13u ng=12 as=23.7p ad=22.8p ps=131.4u pd=124.6u  $ 6.9 ohm at ss 85 C, under 1 mV at the 0.09 mA of a low-range unit

xq2s2   iref2   b2s2    e2s2  gnd  npn13G2 Nx=1                       $ switched unit
xr2s21  iref2   n2s21   gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR2
xr2s22  n2s21   n2s22   gnd   rppd w=1e-6 l=7.51e-6
xr2s23  n2s22   b2s2    gnd   rppd w=1e-6 l=7.51e-6
xm2s2   e2s2    rangeb  gnd   gnd  sg13_lv_nmos w=120u l=0.13u ng=12 as=23.7p ad=22.8p ps=131.4u pd=124.6u  $ as xm2s1

xq2s3   iref2   b2s3    e2s3  gnd  npn13G2 Nx=1                       $ switched unit
xr2s31  iref2   n2s31   gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR2
xr2s32  n2s31   n2s32   gnd   rppd w=1e-6 l=7.51e-6
xr2s33  n2s32   b2s3    gnd   rppd w=1e-6 l=7.51e-6
xm2s3   e2s3    rangeb  gnd   gnd  sg13_lv_nmos w=120u l=0.13u ng=12 as=23.7p ad=22.8p ps=131.4u pd=124.6u  $ as xm2s1

xq2s4   iref2   b2s4    e2s4  gnd  npn13G2 Nx=1                       $ switched unit
xr2s41  iref2   n2s41   gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR2
xr2s42  n2s41   n2s42   gnd   rppd w=1e-6 l=7.51e-6
xr2s43  n2s42   b2s4    gnd   rppd w=1e-6 l=7.51e-6
xm2s4   e2s4    rangeb  gnd   gnd  sg13_lv_nmos w=120u l=0.13u ng=12 as=23.7p ad=22.8p ps=131.4u pd=124.6u  $ as xm2s1

xq2s5   iref2   b2s5    e2s5  gnd  npn13G2 Nx=1                       $ switched unit
xr2s51  iref2   n2s51   gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR2
xr2s52  n2s51   n2s52   gnd   rppd w=1e-6 l=7.51e-6
xr2s53  n2s52   b2s5    gnd   rppd w=1e-6 l=7.51e-6
xm2s5   e2s5    rangeb  gnd   gnd  sg13_lv_nmos w=120u l=0.13u ng=12 as=23.7p ad=22.8p ps=131.4u pd=124.6u  $ as xm2s1

xr2ba   iref2   vb2     gnd   rppd w=1e-6 l=7.51e-6                   $ R_B2 = 500 ohm, four RU in parallel, light on the iref2 headroom
xr2bb   iref2   vb2     gnd   rppd w=1e-6 l=7.51e-6                   $ R_B2, second RU
xr2bc   iref2   vb2     gnd   rppd w=1e-6 l=7.51e-6                   $ R_B2, third RU
xr2bd   iref2   vb2     gnd   rppd w=1e-6 l=7.51e-6                   $ R_B2, fourth RU
xc2     iref2   gnd     cap_cmim w=40e-6 l=40e-6                      $ 2.4 pF, keeps RF off the reference

* -----------------------------------------------------------------------------
* Stage 3 mirror, N = 16 a unit, two fixed and three switched units (r3 = 2.5)
* -----------------------------------------------------------------------------
xq3f1   iref3   b3f1    gnd   gnd  npn13G2 Nx=1                       $ 1.0 mA from iref3 = 2.0 mA, density of Q3 (14.9 mA on 2 x Nx=8 at tt)
xr3f11  iref3   n3f11   gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR3 = 8 kohm = 16 x R_B3
xr3f12  n3f11   n3f12   gnd   rppd w=1e-6 l=7.51e-6
xr3f13  n3f12   n3f13   gnd   rppd w=1e-6 l=7.51e-6
xr3f14  n3f13   b3f1    gnd   rppd w=1e-6 l=7.51e-6

xq3f2   iref3   b3f2    gnd   gnd  npn13G2 Nx=1                       $ second fixed unit
xr3f21  iref3   n3f21   gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR3
xr3f22  n3f21   n3f22   gnd   rppd w=1e-6 l=7.51e-6
xr3f23  n3f22   n3f23   gnd   rppd w=1e-6 l=7.51e-6
xr3f24  n3f23   b3f2    gnd   rppd w=1e-6 l=7.51e-6

xq3s1   iref3   b3s1    e3s1  gnd  npn13G2 Nx=1                       $ switched unit
xr3s11  iref3   n3s11   gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR3
xr3s12  n3s11   n3s12   gnd   rppd w=1e-6 l=7.51e-6
xr3s13  n3s12   n3s13   gnd   rppd w=1e-6 l=7.51e-6
xr3s14  n3s13   b3s1    gnd   rppd w=1e-6 l=7.51e-6
xm3s1   e3s1    rangeb  gnd   gnd  sg13_lv_nmos w=480u l=0.13u ng=48 as=92.7p ad=91.2p ps=508.5u pd=498.3u  $ 1.7 ohm at ss 85 C, under 1 mV at the 0.45 mA of a low-range unit

xq3s2   iref3   b3s2    e3s2  gnd  npn13G2 Nx=1                       $ switched unit
xr3s21  iref3   n3s21   gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR3
xr3s22  n3s21   n3s22   gnd   rppd w=1e-6 l=7.51e-6
xr3s23  n3s22   n3s23   gnd   rppd w=1e-6 l=7.51e-6
xr3s24  n3s23   b3s2    gnd   rppd w=1e-6 l=7.51e-6
xm3s2   e3s2    rangeb  gnd   gnd  sg13_lv_nmos w=480u l=0.13u ng=48 as=92.7p ad=91.2p ps=508.5u pd=498.3u  $ as xm3s1

xq3s3   iref3   b3s3    e3s3  gnd  npn13G2 Nx=1                       $ switched unit
xr3s31  iref3   n3s31   gnd   rppd w=1e-6 l=7.51e-6                   $ R_BR3
xr3s32  n3s31   n3s32   gnd   rppd w=1e-6 l=7.51e-6
xr3s33  n3s32   n3s33   gnd   rppd w=1e-6 l=7.51e-6
xr3s34  n3s33   b3s3    gnd   rppd w=1e-6 l=7.51e-6
xm3s3   e3s3    rangeb  gnd   gnd  sg13_lv_nmos w=480u l=0.13u ng=48 as=92.7p ad=91.2p ps=508.5u pd=498.3u  $ as xm3s1

xr3ba   iref3   vb3     gnd   rppd w=1e-6 l=7.51e-6                   $ R_B3 = 500 ohm, four RU in parallel, light on the iref3 headroom
xr3bb   iref3   vb3     gnd   rppd w=1e-6 l=7.51e-6                   $ R_B3, second RU
xr3bc   iref3   vb3     gnd   rppd w=1e-6 l=7.51e-6                   $ R_B3, third RU
xr3bd   iref3   vb3     gnd   rppd w=1e-6 l=7.51e-6                   $ R_B3, fourth RU
xc3     iref3   gnd     cap_cmim w=40e-6 l=40e-6                      $ 2.4 pF, keeps RF off the reference

.ends ka_driver_bias
