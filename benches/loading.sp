* ka_driver loading of interstage 1 by the power detector
* =============================================================================
* loading.sp   Gain, S11 and noise figure with and without the detector
* =============================================================================
* The chain is run as designed, then with Cdet taken out and Lb1 back at
* its 600 pH of before the detector. Cdet is taken out by setting the
* capacitor inside the kit's cap_cmim to 1 aF, Lb1 by altering both
* elements of its lumped model, so the product carries no switch for it.
*
* S-parameters need the port sources and the noise figure a 290 K source
* resistor, so both sets hang on the ports through joining resistors, and
* the set in use is joined at 1 mohm while the other stands at 1 Tohm.
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/manual.sp

* -----------------------------------------------------------------------------
* Ports, noise source and range
* -----------------------------------------------------------------------------
Vport1    port1    0        dc 0 ac 1 portnum 1 z0 50
Vport2    port2    0        dc 0 ac 0 portnum 2 z0 50
Rjoin1    port1    in       1m
Rjoin2    out      port2    1m

Vsource   src      0        dc 0 ac 1
Rsource   src      srcout   50
Rjoin3    srcout   in       1T   noisy=0
Rload     out      load     50   noisy=0
Rjoin4    load     0        1T   noisy=0
Vrange    rdrive   0        {vdd}

Vthermo   thermo   0        dc 0 ac 1
Rthermo   thermo   tprobe   50

.control
set num_threads=1
option numdgt=7
set range_high = $&@vrange[dc]
let boltzmann = 1.380649e-23
let lb_before = 600e-12
let rloss_before = 1.759291886e11*lb_before/15
let cdet_out = 1e-18

* source resistor to 290 K, as in the noise bench
* After destroy all, every noise run writes its spectrum to plot noise1.
noise v(tprobe) vthermo lin 3 27e9 29e9
setplot noise1
let kelvin = onoise_spectrum[0]^2/(4*boltzmann*50)
let dtemp  = 290 - kelvin
alter rsource dtemp = $&dtemp
destroy all

* -----------------------------------------------------------------------------
* With the detector, Lb1 re-tuned
* -----------------------------------------------------------------------------
alter vrange dc = $range_high
sp lin 3 27e9 29e9
let gain28 = db(S_2_1[1])
let s1128 = db(S_1_1[1])
set gain_with = "$&gain28"
set s11_with = "$&s1128"
destroy

alter rjoin1 resistance = 1T
alter rjoin2 resistance = 1T
alter rjoin3 resistance = 1m
alter rjoin4 resistance = 1m
noise v(out) vsource lin 3 27e9 29e9
setplot noise1
let nf = 10*log10(inoise_spectrum[1]^2/(4*boltzmann*290*50))
set nf_with = "$&nf"
destroy all

ac lin 3 27e9 29e9
let level = db(v(xdut.m1)[1]/0.5)
set level_high = "$&level"
destroy
alter vrange dc = 0
ac lin 3 27e9 29e9
let level = db(v(xdut.m1)[1]/0.5)
set level_low = "$&level"
destroy
alter vrange dc = $range_high

* -----------------------------------------------------------------------------
* Without the detector, Lb1 at 600 pH
* -----------------------------------------------------------------------------
alter c.xdut.xdet.xcdet.c1 capacitance = $&cdet_out
alter l.xdut.xis1.xlb.lbody inductance = $&lb_before
alter r.xdut.xis1.xlb.rloss resistance = $&rloss_before

alter rjoin1 resistance = 1m
alter rjoin2 resistance = 1m
alter rjoin3 resistance = 1T
alter rjoin4 resistance = 1T
sp lin 3 27e9 29e9
let gain28 = db(S_2_1[1])
let s1128 = db(S_1_1[1])
set gain_without = "$&gain28"
set s11_without = "$&s1128"
destroy

alter rjoin1 resistance = 1T
alter rjoin2 resistance = 1T
alter rjoin3 resistance = 1m
alter rjoin4 resistance = 1m
noise v(out) vsource lin 3 27e9 29e9
setplot noise1
let nf = 10*log10(inoise_spectrum[1]^2/(4*boltzmann*290*50))
set nf_without = "$&nf"
destroy all

* -----------------------------------------------------------------------------
* Figures at 28 GHz
* -----------------------------------------------------------------------------
let gain_shift_db  = $gain_with - $gain_without
let s11_shift_db   = $s11_with - $s11_without
let nf_shift_db    = $nf_with - $nf_without
let level_shift_db = $level_high - $level_low
echo "gain28_high_db = $gain_with"
echo "gain28_without_db = $gain_without"
echo "s11_28_high_db = $s11_with"
echo "s11_28_without_db = $s11_without"
echo "nf28_high_db = $nf_with"
echo "nf28_without_db = $nf_without"
echo "m1_gain_high_db = $level_high"
echo "m1_gain_low_db = $level_low"
echo "gain_shift_db = $&gain_shift_db"
echo "s11_shift_db = $&s11_shift_db"
echo "nf_shift_db = $&nf_shift_db"
echo "level_shift_db = $&level_shift_db"
.endc

.end
