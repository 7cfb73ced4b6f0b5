* ka_driver 28 GHz tone through a range round trip, high-low-high
* =============================================================================
* transient.sp   28 GHz tone through a high-low-high range round trip
* =============================================================================
* A -30 dBm tone from a 50 ohm source drives the whole circuit while the range
* pin steps high, low and high again through 1 kohm with 20 ps edges. Each
* range holds 15 ns, several HBT thermal time constants, and the gain of the
* last 2 ns of each is measured.
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/manual.sp

* -----------------------------------------------------------------------------
* Tone, load and range edges
* -----------------------------------------------------------------------------
* 20 mV peak from 50 ohm is -30 dBm available.
Vsource   src      0        dc 0 sin(0 20m 28e9)
Rsource   src      in       50
Rload     out      0        50
Vrange    rdrive   edges    {vdd}
Vedges    edges    0        pwl(0 0 15n 0 15.02n {-vdd} 30n {-vdd} 30.02n 0)

.include benches/oppoint.sp

.include benches/solver.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(src) v(out) v(range)
tran 1p 45n 0 1p
wrdata transient.dat v(src) v(out) v(range)
.endc

.end
