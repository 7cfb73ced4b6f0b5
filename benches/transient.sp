* ka_driver closed-loop range selection, weak, strong and weak 28 GHz tone
* =============================================================================
* transient.sp   Closed loop: weak, strong and weak 28 GHz tone
* =============================================================================
* The whole IP runs from reset with the range logic in d_cosim, auto high,
* hold 0 and the range pin low, on a 500 MHz clock. The 28 GHz tone from a
* 50 ohm source is weak (-38 dBm), then strong (-14 dBm), then weak again.
* Each step falls on a zero crossing of the tone, and expect carries the
* range that each interval must end in. The gain of the last high interval
* is the function rows' figure.
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/range_ctrl.sp

.param fzero  = 28e9
.param weak   = {sqrt(400*pow(10, -3.8)*1e-3)}
.param strong = {sqrt(400*pow(10, -1.4)*1e-3)}
.param tup    = 22n
.param tdown  = 44n
.param tend   = 63n
.csparam tstop = {tend}

* -----------------------------------------------------------------------------
* Tone, load and expected range
* -----------------------------------------------------------------------------
Bsource   src      0        V = ((time >= {tup} && time < {tdown}) ? {strong} : {weak})*sin(2*3.141592654*{fzero}*time)
Rsource   src      in       50
Rload     out      0        50
Vexpect   expect   0        pwl(0 1 {tup} 1 {tup+1p} 0 {tdown} 0 {tdown+1p} 1)
Rexpect   expect   0        1meg

* -----------------------------------------------------------------------------
* Range logic and its controls
* -----------------------------------------------------------------------------
* The clock has 30 ps edges through 100 ohm, its first rising edge at 1 ns.
* Reset is released at 2 ns and the range pin is held low, so the core
* starts in the low range.
xlogic    clk  rst_n  auto  range  hold1  hold0  freeze  strong
+         range_state  range_sel  sel_high  vddd  0  range_ctrl_cells
Vclk      clk_src  0        pulse(0 {vddd} 1n 30p 30p 970p 2n)
Rclk      clk_src  clk      100
Vrst      rst_src  0        pwl(0 0 2n 0 2.03n {vddd})
Rrst      rst_src  rst_n    100
Vauto     auto_src 0        {vddd}
Rauto     auto_src auto     100
Rrange    range    0        100
Rhold1    hold1    0        100
Rhold0    hold0    0        100
Rfreeze   freeze   0        100
Cstate    range_state 0     10f

.include benches/solver.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(src) v(out) v(xdut.range_core) v(vddd) v(expect)
tran 1p $&tstop 0 1p
let range  = v(xdut.range_core)/v(vddd)
let expect = v(expect)
wrdata transient.dat v(src) v(out) range expect
.endc

.end
