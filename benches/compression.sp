* ka_driver input 1 dB compression at 28 GHz, both ranges, from transistors
* =============================================================================
* compression.sp   Stepped-power 28 GHz transient of both ranges
* =============================================================================
* The available power of the tone rises from -40 dBm to -4 dBm, in 1 dB steps
* from -34 to -16 dBm where the detector's thresholds lie at every corner and
* in 2 dB steps elsewhere, each held 1.5 ns (exactly 42 cycles, so every step
* falls on a zero crossing). The measurement fits the last 0.5 ns of each
* step, takes the collector peaks of Q2 and Q3 at the core's terminal pins,
* and reads the comparator's output after the logic's input cell.
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/manual.sp

.param fzero  = 28e9
.param dwell  = 1.5n
.param v0dbm  = {sqrt(8*50*1e-3)}
.func  level_dbm(k) {k < 4 ? 2*k - 40 : (k < 22 ? k - 37 : 2*k - 58)}

Bsource   src      0        V = {v0dbm}*pow(10, level_dbm(floor(time/{dwell}))/20)*sin(2*3.141592654*{fzero}*time)
Rsource   src      in       50
Rload     out      0        50
Vrange    rdrive   0        {vdd}

.include benches/oppoint.sp

.include benches/solver.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(src) v(out) v(xdut.c2) v(xdut.e2) v(xdut.c3) v(xdut.e3) v(strong) v(vddd)

alter vrange dc = $range_high
tran 1p 42n 0 1p
let vce_q2 = v(xdut.c2) - v(xdut.e2)
let vce_q3 = v(xdut.c3) - v(xdut.e3)
let strong = v(strong)/v(vddd)
wrdata compression_high.dat v(src) v(out) vce_q2 vce_q3 strong
destroy

alter vrange dc = 0
tran 1p 42n 0 1p
let vce_q2 = v(xdut.c2) - v(xdut.e2)
let vce_q3 = v(xdut.c3) - v(xdut.e3)
let strong = v(strong)/v(vddd)
wrdata compression_low.dat v(src) v(out) vce_q2 vce_q3 strong
destroy
alter vrange dc = $range_high
.endc

.end
