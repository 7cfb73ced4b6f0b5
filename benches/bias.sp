* bias.sp   ka_driver_bias DC bench: stage currents in both ranges
* =============================================================================
* Models, .temp and {vdd} come from the sign-off tool.  The block runs with
* stand-in stage transistors; range is high for the first op, low after the
* alter.  All results print as "name = number".
* =============================================================================

.include ip/ka_driver_bias.sp

* -----------------------------------------------------------------------------
* Reference currents at 27 C (PTAT)
* -----------------------------------------------------------------------------
.param iref1_0 = 1.426m   $ stage 1: 3.0 mA at tt (self-heating lifts the ratio to 2.10)
.param iref2_0 = 0.481m   $ stage 2: 5.0 mA at tt (ratio 10.4)
.param iref3_0 = 1.952m   $ stage 3: 12.0 mA at tt (ratio 6.15)

* -----------------------------------------------------------------------------
* Supply, references, range
* -----------------------------------------------------------------------------
vcc     vcc     0       {vdd}
B1      0       iref1   I = {iref1_0}*(temper+273.15)/300.15
rs1     iref1   0       1meg
cs1     iref1   0       0.1p
B2      0       iref2   I = {iref2_0}*(temper+273.15)/300.15
rs2     iref2   0       1meg
cs2     iref2   0       0.1p
B3      0       iref3   I = {iref3_0}*(temper+273.15)/300.15
rs3     iref3   0       1meg
cs3     iref3   0       0.1p
vrng    rsrc    0       {vdd}
rrng    rsrc    range   1k
.nodeset v(iref1)=0.9 v(iref2)=0.85 v(iref3)=0.9    $ start the diodes near on, avoids the first kV Newton step

* -----------------------------------------------------------------------------
* Block under test
* -----------------------------------------------------------------------------
xbias   iref1 iref2 iref3 range vb1 vb2 vb3 vcc 0 ka_driver_bias

* -----------------------------------------------------------------------------
* Stand-in stage transistors, collectors at vcc less 10 ohm
* -----------------------------------------------------------------------------
vm1     vcc     cc1     0
rc1     cc1     c1      10
xs1     c1      vb1     0   0   npn13G2 Nx=2
vm2     vcc     cc2     0
rc2     cc2     c2      10
xs2     c2      vb2     0   0   npn13G2 Nx=10
vm3     vcc     cc3     0
rc3     cc3     c3      10
xs3a    c3      vb3     0   0   npn13G2 Nx=6
xs3b    c3      vb3     0   0   npn13G2 Nx=6

.control
op
let ic1h  = i(vm1)*1e3
let ic2h  = i(vm2)*1e3
let ic3h  = i(vm3)*1e3
let vbe1h = v(vb1)
let vir1h = v(iref1)
let vir2h = v(iref2)
let vir3h = v(iref3)
alter vrng dc = 0
op
let ic1_high_ma   = op1.ic1h
let ic2_high_ma   = op1.ic2h
let ic3_high_ma   = op1.ic3h
let ic1_low_ma    = i(vm1)*1e3
let ic2_low_ma    = i(vm2)*1e3
let ic3_low_ma    = i(vm3)*1e3
let ic1_shift_pct = 100*(ic1_low_ma - ic1_high_ma)/ic1_high_ma
let r2            = ic2_high_ma/ic2_low_ma
let r3            = ic3_high_ma/ic3_low_ma
let vbe1_v        = op1.vbe1h
let viref1_v      = op1.vir1h
let viref2_v      = op1.vir2h
let viref3_v      = op1.vir3h
let viref1_low_v  = v(iref1)
let viref2_low_v  = v(iref2)
let viref3_low_v  = v(iref3)
let sw2_drop_mv   = 1e3*max(v(xbias.e2s1), v(xbias.e2s2))
let sw3_drop_mv   = 1e3*v(xbias.e3s1)
let sw_drop_mv    = max(sw2_drop_mv, sw3_drop_mv)
print ic1_high_ma ic2_high_ma ic3_high_ma
print ic1_low_ma ic2_low_ma ic3_low_ma
print ic1_shift_pct r2 r3
print vbe1_v viref1_v viref2_v viref3_v
print viref1_low_v viref2_low_v viref3_low_v
print sw2_drop_mv sw3_drop_mv sw_drop_mv
.endc

.end
