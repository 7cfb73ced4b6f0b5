* ka_driver one stage in the chain, stepped-power 28 GHz drive, both ranges
* =============================================================================
* stage.sp   One stage of the chain under stepped-power drive
* =============================================================================
* The whole chain is in place and one stage is driven at a time. Stage 1
* takes the tone from the 50 ohm source at rfin (vdrive, volts of source).
* Stages 2 and 3 take it as a current into the network node ahead of their
* coupling MIM (idrive2 at m1, idrive3 at m2), so that node sees the earlier
* stage's own output impedance and the later stages as load, while rfin stays
* terminated in 50 ohm. The caller sets all three, leaving two at zero, and
* the number of levels in each range. The drive rises in 2 dB steps, each
* held for dwell (21 cycles).
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/manual.sp

.param fzero = 28e9
.param dwell = 0.75n
.param omega = {2*3.141592654*fzero}
.csparam tstop_high = {levels_high*dwell}
.csparam tstop_low  = {levels_low*dwell}

Bsource   src      0        V = {vdrive}*pow(10, 0.1*floor(time/{dwell}))*sin({omega}*time)
Rsource   src      in       50
Rload     out      0        50
Vrange    rdrive   0        {vdd}
Binject2  0        inject2  I = {idrive2}*pow(10, 0.1*floor(time/{dwell}))*sin({omega}*time)
Vprobe2   inject2  xdut.m1  0
Binject3  0        inject3  I = {idrive3}*pow(10, 0.1*floor(time/{dwell}))*sin({omega}*time)
Vprobe3   inject3  xdut.m2  0

.include benches/oppoint.sp

.include benches/solver.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(src) i(vprobe2) i(vprobe3) v(xdut.m1) v(xdut.m2) v(out) v(xdut.c1) v(xdut.e1) v(xdut.c2) v(xdut.e2) v(xdut.c3) v(xdut.e3)

alter vrange dc = $range_high
tran 1p $&tstop_high 0 1p
let vce1 = v(xdut.c1) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.e2)
let vce3 = v(xdut.c3) - v(xdut.e3)
wrdata stage_high.dat v(src) i(vprobe2) i(vprobe3) v(xdut.m1) v(xdut.m2) v(out) vce1 vce2 vce3
destroy

alter vrange dc = 0
tran 1p $&tstop_low 0 1p
let vce1 = v(xdut.c1) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.e2)
let vce3 = v(xdut.c3) - v(xdut.e3)
wrdata stage_low.dat v(src) i(vprobe2) i(vprobe3) v(xdut.m1) v(xdut.m2) v(out) vce1 vce2 vce3
destroy
alter vrange dc = $range_high
.endc

.end
