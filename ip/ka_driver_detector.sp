* =============================================================================
* ka_driver_detector.sp   Power detector at m1 and its comparator
* =============================================================================
* The rectifier is a single npn13G2 unit, because every femtofarad on m1
* costs interstage 1 gain even with Lb1 re-tuned; sixteen units cost 1.2 dB
* at 28 GHz (doc/notes/detector_unit_count.rst). The replica carries no RF
* and has sixteen separate units, since the kit draws HBT area per instance.
*
* The replica runs at a lower current density than the rectifier, so vrep
* sits VT ln(n) above the rectifier's idle level. n is a ratio of unit
* counts alone, 16 x 8 / 9 = 14.2 with sel_high at 1 (upper threshold) and
* 16 x 8 / 64 = 2.0 with sel_high at 0, so the thresholds are PTAT and hold
* no resistor. Every filter and base capacitor returns to vcc, so a supply
* step moves both sides alike.

.subckt ka_driver_detector m1 sel_high strong irefd vcc gnd

* -----------------------------------------------------------------------------
* Bias from irefd
* -----------------------------------------------------------------------------
* The NMOS unit is w=4u l=2u at 5 uA, half of irefd, and every sink below is
* a whole number of units.
xmref   irefd   irefd   gnd   gnd  sg13_lv_nmos w=8u   l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                $ 2 units, carries irefd
xmpb    pbias   irefd   gnd   gnd  sg13_lv_nmos w=8u   l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                $ 2 units, 10 uA into the PMOS reference
xmpd    pbias   pbias   vcc   vcc  sg13_lv_pmos w=8u   l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u                $ PMOS reference, 10 uA
Cw_pb   pbias   gnd     3f

* -----------------------------------------------------------------------------
* Rectifier
* -----------------------------------------------------------------------------
xcdet   m1      nbd     cap_cmim w=5.7e-6 l=5.7e-6                                                                   $ 50 fF, five times the 10 fF of the base node
xrbd    vcc     nbd     gnd   rppd w=0.5e-6 l=37.6e-6                                                                $ 19 kohm, narrow to keep its own capacitance off the base
xqd     vcc     nbd     ned   gnd  npn13G2 Nx=1                                                                      $ the only HBT on m1
xmsd    ned     irefd   gnd   gnd  sg13_lv_nmos w=32u  l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u               $ 8 units, 40 uA
xced    ned     vcc     cap_cmim w=8.1e-6 l=8.1e-6                                                                   $ 100 fF, 57 ohm at 28 GHz holds the emitter
xr2d    ned     vdet    gnd   rppd w=2e-6 l=2.2e-6                                                                   $ 320 ohm into the comparator gate, second pole
Cw_nbd  nbd     gnd     3f
Cw_ned  ned     gnd     3f
Cw_vdet vdet    gnd     3f

* -----------------------------------------------------------------------------
* Replica
* -----------------------------------------------------------------------------
* xrbr is xrbd scaled by the current ratio of the low range, so the
* base-current drops of both sides match at the lower threshold, where the
* margin is smallest.
xcrep   nbr     vcc     cap_cmim w=5.7e-6 l=5.7e-6                                                                   $ 50 fF, as Cdet
xrbr    vcc     nbr     gnd   rppd w=0.5e-6 l=4.45e-6                                                                $ 2.4 kohm, xrbd x 8/64
xqr1    vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr2    vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr3    vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr4    vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr5    vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr6    vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr7    vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr8    vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr9    vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr10   vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr11   vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr12   vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr13   vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr14   vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr15   vcc     nbr     ner   gnd  npn13G2 Nx=1
xqr16   vcc     nbr     ner   gnd  npn13G2 Nx=1
xmsr    ner     irefd   gnd   gnd  sg13_lv_nmos w=36u  l=2u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u               $ 9 units, the upper threshold
xmsl    nsl     irefd   gnd   gnd  sg13_lv_nmos w=220u l=2u ng=55 as=42.4p ad=42.4p ps=245.2u pd=245.2u              $ 55 more units for the lower threshold
xmsw    ner     sel_low nsl   gnd  sg13_lv_nmos w=64u  l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u         $ 2 mV at 275 uA, so xmsl stays saturated at slow_cold
xcer    ner     vcc     cap_cmim w=8.1e-6 l=8.1e-6                                                                   $ as xced
xr2r    ner     vrep    gnd   rppd w=2e-6 l=2.2e-6                                                                   $ as xr2d
Cw_nbr  nbr     gnd     3f
Cw_ner  ner     gnd     3f
Cw_nsl  nsl     gnd     3f
xmsk    nsl     sel_high gnd  gnd  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ holds nsl at ground while xmsw is open; left floating it stalled the chain's operating point at slow_hot
Cw_vrep vrep    gnd     3f

* -----------------------------------------------------------------------------
* Threshold select
* -----------------------------------------------------------------------------
xmsp    sel_low sel_high vcc  vcc  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn    sel_low sel_high gnd  gnd  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw_sel  sel_low gnd     3f

* -----------------------------------------------------------------------------
* Comparator
* -----------------------------------------------------------------------------
* The first stage has resistive loads, so its outputs sit near 0.3 V, inside
* the headroom of the second PMOS pair at slow_cold, where vdet and vrep
* fall to 0.2 V. The second and third stages are small and fast, and their
* offsets are divided by the first stage's gain of about 5.
xmt1    nt1     pbias   vcc   vcc  sg13_lv_pmos w=48u  l=2u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u             $ 60 uA
xm1     o1b     vdet    nt1   vcc  sg13_lv_pmos w=48u  l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u           $ weak inversion, so the tail keeps 0.25 V at 1.14 V
xm2     o1      vrep    nt1   vcc  sg13_lv_pmos w=48u  l=0.5u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u           $ 0.45 mV of pair offset
xrl1    o1b     gnd     gnd   rppd w=1e-6 l=37.6e-6                                                                  $ 10 kohm
xrl2    o1      gnd     gnd   rppd w=1e-6 l=37.6e-6                                                                  $ 10 kohm
xmt2    nt2     pbias   vcc   vcc  sg13_lv_pmos w=64u  l=2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u            $ 80 uA
xm3     o2      o1b     nt2   vcc  sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm4     o2b     o1      nt2   vcc  sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm5     o2      o2b     gnd   gnd  sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6     o2b     o2b     gnd   gnd  sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm7     o3      pbias   vcc   vcc  sg13_lv_pmos w=16u  l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u               $ 20 uA
xm8     o3      o2      gnd   gnd  sg13_lv_nmos w=2u   l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u               $ density of xm5, so the stage trips where the pair balances
xm9     strong  o3      vcc   vcc  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10    strong  o3      gnd   gnd  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cw_nt1  nt1     gnd     3f
Cw_o1b  o1b     gnd     3f
Cw_o1   o1      gnd     3f
Cw_nt2  nt2     gnd     3f
Cw_o2   o2      gnd     3f
Cw_o2b  o2b     gnd     3f
Cw_o3   o3      gnd     3f
Cw_out  strong  gnd     3f

.ends ka_driver_detector
