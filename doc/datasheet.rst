===============================================================
ka_driver datasheet: two-range Ka-band driver amplifier, SG13G2
===============================================================

1. Description and block diagram
================================

ka_driver amplifies a 26.5 to 31.5 GHz signal between the transmit chain and
the transmit mixer of a 28 GHz radio. It is hard IP on IHP SG13G2, built from
three common-emitter npn13G2 stages with 50 ohm ports, and it runs from a
1.14 to 1.26 V supply over -40 to 85 C.

The amplifier has two gain ranges. The high range gives the full gain and
the lowest noise. The low range cuts the currents of stages 2 and 3, which
lowers the gain by about 10 dB and raises the input compression point.
Stage 1 keeps its current in both ranges, so the input match and the noise
figure do not change with the range. The range in force is set either by
the range pin or by a closed loop that keeps the high range for weak inputs
and moves to the low range before the high range compresses.

Between the stages, a series MIM ahead of each base (C12, C23) and a shunt
inductor Lb transform the low base resistance of the next stage up toward the
optimum load of the collector before it. A second shunt inductor Lc resonates
the collector susceptance, and a line section joins the two. Both interstages
are tuned above the band to make up for the roll-off of the HBTs. Stage 1 has
73 pH of emitter inductance, and stages 2 and 3 have 30 pH and 40 pH. Every
stage carries a light RC shunt feedback, which holds the gain and the
stability over corners. The output match transforms 50 ohm down to about
20 ohm at Q3 through a series line and a shunt MIM at rfout.

Each stage is biased by a current mirror from its own reference pin. In the
low range an inverter on the core's range input closes sg13_lv_nmos switches
in the emitters of the switched reference units, which divides the stage 2
current by 6 and the stage 3 current by 2.5.

A power detector senses the signal at m1, in interstage 1 ahead of C12.
Stage 1 is not switched, so the level at m1 is the input level plus the gain
of stage 1 in both ranges, and the loop's hysteresis is set by the
detector's two thresholds rather than by the range step. The rectifier is one npn13G2
emitter follower behind a 50 fF MIM (Cdet). A replica of 16 separate units,
which carries no RF, runs at a lower current density and sits VT ln(n) above
the rectifier's idle level, with n a ratio of unit counts: 14.2 for the upper
threshold and 2.0 for the lower one. One comparator compares the two filtered
levels and drives strong. Its threshold follows sel_high, the range in
force, so the comparator's own offset moves both thresholds alike. The
detector runs from vcc and takes all of its bias from irefd.

The range logic (range_ctrl) is a standard-cell block on vddd. It reads
strong and its controls through two-flop synchronisers, counts agreeing
samples of strong and waits out a dwell after every change (section 4). Its
output reaches the core's range inverter through an sg13g2_buf_4 and the
detector's threshold switch through an sg13g2_buf_1, and the comparator
drives an sg13g2_buf_1 on the logic's side.

The core (HBTs, MIMs, feedback resistors, bias mirrors and range switches) is
drawn. The input match, the interstage and output networks and the emitter
inductances are lumped models with a Q of 15 at 28 GHz outside the core, and
every HBT terminal carries 5 pH of wiring and the resistance of its strap
from an RC extraction of the core. The detector is not drawn yet and
is simulated from its schematic with junction areas and an estimated wire
load of 3 fF a node. The range logic is simulated from its RTL in Icarus,
and its placed and routed netlist comes from the kit's OpenROAD flow.

::

             +--------+   +------+   +--------------+   +---------+   +--------------+   +---------+   +--------+
   rfin ---->| input  |-->|  Q1  |-->| interstage 1 |-->| Q2a,Q2b |-->| interstage 2 |-->| Q3a,Q3b |-->| output |----> rfout
             | match  |   | Nx=4 |   | C12, Lb1,    |   | 2 x 6   |   | C23, Lb2,    |   | 2 x 8   |   | match  |
             | Cin,Lin|   | 73 pH|   | Lc1, 87 ohm  |   | 30 pH   |   | Lc2, 29 ohm  |   | 40 pH   |   | Cout,  |
             +--------+   +------+   +------+-------+   +---------+   +--------------+   +---------+   | Csh    |
                              ^             | m1             ^                                ^        +--------+
                              | vb1         v                | vb2                            | vb3
                          +-------+    +----------+     +----------+                     +----------+
   iref1 ---------------->| N = 4 |    | detector |     | N = 12   |<-- iref2            | N = 16   |<-- iref3
                          +-------+    | irefd    |     | r2 = 6   |                     | r3 = 2.5 |
                                       +--+----+--+     +----------+                     +----------+
                                          |    ^             ^                                ^
                                   strong |    | sel_high    +----------------+---------------+
                                          v    |                              |
                                       +--+----+--+                           | inverter and emitter switches
   clk, rst_n, auto, range, ---------->| range    |---- range_sel --> buf_4 --+
   hold[1:0], freeze                   | logic    |---> range_state
                                       | (vddd)   |
                                       +----------+

The detector and its link to the logic are drawn below.

::

   m1 --||-- rectifier (1 unit) --RC--> vdet --+
        Cdet 50 fF                             |-- comparator --> buf_1 --> strong --+
             replica (16 units) --RC--> vrep --+        ^                             |
             unit ratio n = 14.2 (upper) or 2.0 (lower) |                             v
                                                        +---- buf_1 <-- sel_high -- range_ctrl
             core range input <-- buf_4 <-- range_sel ------------------------------+

The drawn core is shown below.

.. figure:: ka_driver_core.png

   The drawn core of ka_driver, rendered from build/gds/ka_driver_core.gds by
   ``make layout-png``. The signal runs from rfin on the left edge to rfout on
   the right edge.

2. Pins
=======

The IP has the following pins. The control pins are CMOS levels on vddd.

===========  =========  ==================================================================
Pin          Direction  Function
===========  =========  ==================================================================
rfin         input      RF input, 50 ohm, DC blocked by Cin
rfout        output     RF output, 50 ohm, DC blocked by Cout
vcc          supply     amplifier and detector, 1.14 to 1.26 V
vddd         supply     range logic and its boundary cells, 1.14 to 1.26 V, kept off vcc
gnd          ground     RF and DC ground
iref1        input      stage 1 reference current, PTAT, sourced into the pin
iref2        input      stage 2 reference current, PTAT, sourced into the pin
iref3        input      stage 3 reference current, PTAT, sourced into the pin
irefd        input      detector and comparator reference current, PTAT, sourced into the pin
clk          input      range logic clock, 500 MHz at most
rst_n        input      reset, active low, asserted asynchronously and released on the clock
auto         input      1 the loop sets the range, 0 the range pin does
range        input      manual range, 1 high and 0 low
hold[1:0]    input      agreeing samples before a change and dwell after it, static
freeze       input      1 holds the range in force
range_state  output     range in force, 1 high and 0 low
===========  =========  ==================================================================

Each of iref1 to iref3 sits at about one Vbe above ground, about 0.85 to
0.95 V.

3. Operating conditions
=======================

The IP is specified over the conditions below. Every bench applies them
through one shared fixture, and the figures of section 5 were simulated
under them.

======================  ======================================================
Condition               Value
======================  ======================================================
Supply, vcc             1.14 to 1.26 V
Logic supply, vddd      1.14 to 1.26 V, at the level of vcc
Supply wiring           up to 100 pH in series with 0.2 ohm, on each supply
Temperature             -40 to 85 C
Source and load         50 ohm
Reference sources       PTAT, each with 1 Mohm and 0.1 pF from the pin to gnd
Range drive             through 1 kohm, 20 ps edges in the manual benches
Clock                   500 MHz at most
======================  ======================================================

The benches feed vcc and vddd each through 100 pH and 0.2 ohm, the greatest
supply wiring that the conditions allow, so that feedback through vcc shows
in every figure. That wiring is not the worst case for every figure: the
high range's gain at the upper band edge is lowest with little or no
wiring, and a few pH resonate with the on-chip bypass near the band, so
the least high-range gain and the range step at 28 GHz are also given with
each supply through 0 to 100 pH and 0 or 0.2 ohm (section 5.1). Every other
figure was judged with 100 pH and 0.2 ohm only. Over that wiring the range
step is 8.20 dB at worst, at slow_hot with 5 pH and no resistance, inside
the 8 to 12 dB of its row. The reference currents follow
I(T) = I(27 C) (T + 273.15) / 300.15, with T in C.

=====  ===========  ===========  ===========  ============================
Pin    -40 C        27 C         85 C         Use
=====  ===========  ===========  ===========  ============================
iref1  0.971 mA     1.25 mA      1.492 mA     stage 1, N = 4, not switched
iref2  0.369 mA     0.475 mA     0.567 mA     stage 2, N = 12, divided by 6 low
iref3  1.554 mA     2.0 mA       2.386 mA     stage 3, N = 16, divided by 2.5 low
irefd  7.77 uA      10 uA        11.93 uA     detector and comparator
=====  ===========  ===========  ===========  ============================

iref3 is set to 2.0 mA, not 1.9 mA, because the 0.47 ohm series loss of the
40 pH emitter inductance also drops at DC and would take about 5 % of the
stage 3 current.

The sign-off corners are listed below. The corner names are used throughout
this datasheet.

=========  =======  ======  ======  ======  =============================
Corner     Process  vcc     vddd    Temp    Resistors, MIMs, HBTs
=========  =======  ======  ======  ======  =============================
tt         tt       1.20 V  1.20 V  27 C    typical
slow_hot   ss       1.14 V  1.14 V  85 C    wcs
slow_cold  ss       1.14 V  1.14 V  -40 C   wcs
fast_cold  ff       1.26 V  1.26 V  -40 C   bcs
=========  =======  ======  ======  ======  =============================

4. Range selection
==================

The range logic holds the range in force and drives range_sel, sel_high and
range_state with it. The pins auto and freeze select its mode as follows.

===========  ====  ======  ============================================  ===========
Mode         auto  freeze  Range in force                                Clock
===========  ====  ======  ============================================  ===========
Manual       0     0 or 1  the range pin, through a combinational path   not needed
Closed loop  1     0       the loop's register, set by the detector      running
Frozen       1     1       the loop's register, held                     running
===========  ====  ======  ============================================  ===========

In the closed loop, N consecutive strong samples in the high range move the
range to the low range, and N consecutive weak samples in the low range move
it back. A disagreeing sample clears the count. After every change the loop
ignores the detector for a dwell of M cycles, so that the bias, the supply
and the detector settle. freeze holds the range through a transmit slot and
clears the count. hold[1:0] sets N and M and must be static while the loop
runs.

While the clock runs in manual use, the loop's register loads the
synchronised range pin every cycle, so a change to the closed loop finds the
register at the pin's level. auto passes its own two-flop synchroniser, and
the path to the core moves from the pin to the register one cycle after the
register's path is enabled, so a change of mode cannot glitch range_sel. The
clock must run for four cycles before auto rises. A change of auto while
freeze is high takes effect when freeze falls, so the range holds through
the frozen slot.

rst_n clears the register to the low range and the counters to zero. It is
asserted asynchronously and released through a two-flop synchroniser. During
reset the mode is manual and the range pin is in force, so reset must be
asserted with the range pin low.

The hold setting gives the decision times below at a 500 MHz clock. A
decision counts the clock edges from the first disagreeing sample at the
logic's strong input to the change of range_sel, which is N samples and the
two-flop synchroniser. The change back comes at the earliest M + N edges
after a change, because the dwell runs first and the synchroniser's delay
falls inside it. The range logic's testbench (rtl/range_ctrl_tb.sv) checks
both counts at every setting. The detector's own delay comes on top, about
4 ns near a threshold.

=========  ======  ======  ==========  ==========  ==============  ==============
hold[1:0]  N       M       Decision    Decision    Dwell and       Dwell and
                           (cycles)    (ns)        decision        decision (ns)
                                                   (cycles)
=========  ======  ======  ==========  ==========  ==============  ==============
0          2       4       4           8           6               12
1          16      32      18          36          48              96
2          128     256     130         260         384             768
3          1024    2048    1026        2052        3072            6144
=========  ======  ======  ==========  ==========  ==============  ==============

5. Electrical characteristics
=============================

5.1 Sign-off rows
-----------------

The table gives every row that sign-off judges: the locked rows of the
specification and the rows that the project added. Each row is judged at the
four corners of section 3 unless its Source says otherwise, and the mismatch
rows over 30 fixed-seed samples at tt. The stage-1 current row is the only
row of the drawn core's own sign-off (signoff/ka_driver_core.toml), which
runs at tt, slow_hot and fast_cold. The logic rows take no analog corner and
stand under tt. The logic bench runs the range logic in Icarus around the
envelope model of section 7 with a model of the detector, and the flow bench
places and routes it with the kit's stock OpenROAD flow and times it at the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a
5 % derate.

The Source column says what was simulated. An extracted core is the drawn
core extracted with capacitance only, with the lumped networks, the 5 pH
terminal wiring, each stage strap's resistance from an RC extraction of the
core and 5 fF of port wiring at rfin and rfout around it. A
detector schematic is the schematic of section 1 with its estimated wire
loads. Sign-off marks a row "on the schematic" when any cell of its netlist
is a schematic, which holds for every bench with the detector in it. A row
from the envelope model is measured on the model of section 7 after it was
fitted to the transistors at the same corner. A stretch row is reported
and gates nothing. A row marked pending is on the list of open items in
section 8, and a row that is not measured has no figure in the run named in
its Run column.

Every generated table names the run folder that it was filled from and the
time at which that run was written.

.. generated characteristics begin

This table is generated by doc/plots.tcl. The Run column names the sign-off
run folder: ka_driver is build/signoff/ka_driver (clean-clone run of .ci/run
at commit 3b564b6), written 2026-12-26 15:41 UTC, and ka_driver_core is
build/signoff/ka_driver_core (clean-clone run of .ci/run at commit 3b564b6),
written 2026-12-26 14:53 UTC. The least and greatest figures span every corner
or sample of a row.

.. list-table::
   :header-rows: 1
   :widths: 30 9 8 8 8 5 16 9 12

   * - Row
     - Limit
     - Least
     - Typical
     - Greatest
     - Unit
     - Source
     - Run
     - Status

   * - Gain, high range, least over 26.5 to 31.5 GHz
     - >= 14
     - 14.73
     - 17.41
     - 17.95
     - dB
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Range step at 28 GHz, high range less low range
     - 8 to 12
     - 9.14
     - 9.91
     - 10.28
     - dB
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Input reflection S11, high range, greatest over 26.5 to 31.5 GHz
     - <= -8
     - -12.09
     - -11.97
     - -9.82
     - dB
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Input reflection S11, low range, greatest over 26.5 to 31.5 GHz
     - <= -8
     - -11.45
     - -11.41
     - -10.79
     - dB
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Rollett k, high range, least over 1 to 60 GHz
     - >= 1
     - 6.53
     - 7.85
     - 9.44
     -
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Rollett \|delta\|, high range, greatest over 1 to 60 GHz
     - <= 1
     - 0.983
     - 0.986
     - 0.989
     -
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Rollett k, low range, least over 1 to 60 GHz
     - >= 1
     - 16.63
     - 18.44
     - 20.49
     -
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Rollett \|delta\|, low range, greatest over 1 to 60 GHz
     - <= 1
     - 0.983
     - 0.986
     - 0.988
     -
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Noise figure at 28 GHz, high range, from .noise
     - <= 6.5
     - 3.19
     - 4.10
     - 5.13
     - dB
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Input 1 dB compression at 28 GHz, high range, from the envelope model
     - >= -20
     - -18.45
     - -16.10
     - -15.05
     - dBm
     - envelope model, 4 corners
     - ka_driver
     - met

   * - Input 1 dB compression at 28 GHz, low range, from the envelope model
     - >= -15
     - -3.72
     - -1.72
     - -1.72
     - dBm
     - envelope model, 4 corners
     - ka_driver
     - met

   * - DC power, greater of the two ranges
     - <= 40
     - 34.79
     - 34.79
     - 34.79
     - mW
     - extracted core and detector schematic, tt only
     - ka_driver
     - met on the schematic

   * - Gain, high range, over mismatch of the bias mirror and the chain
     - >= 14
     - 16.81
     - 17.41 (mean)
     - 17.96
     - dB
     - extracted core and detector schematic, 30 samples at tt
     - ka_driver
     - met on the schematic

   * - Range step at 28 GHz over mismatch
     - 8 to 12
     - 9.24
     - 9.84 (mean)
     - 10.89
     - dB
     - extracted core and detector schematic, 30 samples at tt
     - ka_driver
     - met on the schematic

   * - Gain of a 28 GHz tone in the time domain, high range, after a range
       round trip
     - >= 14
     - 19.07
     - 19.07
     - 19.07
     - dB
     - extracted core and detector schematic, tt only
     - ka_driver
     - met on the schematic

   * - Gain of a 28 GHz tone in the time domain, high range, after a range
       round trip
     - >= 14
     - 17.49
     - 19.07
     - 19.59
     - dB
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Wrong, missing or extra range decisions of the closed loop
     - <= 0
     - 0
     - 0
     - 0
     -
     - extracted core and detector schematic, tt only
     - ka_driver
     - met on the schematic

   * - Wrong, missing or extra range decisions of the closed loop
     - <= 0
     - 0
     - 0
     - 0
     -
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Model less transistor gain at 28 GHz, high range, magnitude
     - <= 0.5
     - 0.006
     - 0.054
     - 0.096
     - dB
     - envelope model, 4 corners
     - ka_driver
     - met

   * - Model less transistor gain at 28 GHz, low range, magnitude
     - <= 0.5
     - 0.063
     - 0.110
     - 0.182
     - dB
     - envelope model, 4 corners
     - ka_driver
     - met

   * - Failed checks of the range logic's self-checking bench around the
       envelope model
     - <= 0
     - 0
     - 0
     - 0
     -
     - RTL in Icarus, tt only
     - ka_driver
     - met

   * - Outputs of the range logic unknown or floating after reset
     - <= 0
     - 0
     - 0
     - 0
     -
     - RTL in Icarus, tt only
     - ka_driver
     - met

   * - Detailed-route DRC and antenna violations and unrouted nets of the
       range logic
     - <= 0
     - 0
     - 0
     - 0
     -
     - routed logic, tt only
     - ka_driver
     - met

   * - Worst setup slack of the routed range logic, slow Liberty corner, 5 %
       derate
     - >= 0
     - 0.070
     - 0.070
     - 0.070
     - ns
     - routed logic, tt only
     - ka_driver
     - met

   * - Worst hold slack of the routed range logic, slow Liberty corner, 5 %
       derate
     - >= 0
     - 0.276
     - 0.276
     - 0.276
     - ns
     - routed logic, tt only
     - ka_driver
     - met

   * - Worst setup slack of the routed range logic, fast Liberty corner, 5 %
       derate
     - >= 0
     - 1.05
     - 1.05
     - 1.05
     - ns
     - routed logic, tt only
     - ka_driver
     - met

   * - Worst hold slack of the routed range logic, fast Liberty corner, 5 %
       derate
     - >= 0
     - 0.117
     - 0.117
     - 0.117
     - ns
     - routed logic, tt only
     - ka_driver
     - met

   * - Contiguous 3 dB bandwidth around 28 GHz, high range (stretch)
     - >= 7
     - 8.30
     - 8.53
     - 8.75
     - GHz
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic (stretch)

   * - Input 1 dB compression at 28 GHz, high range, from a transient of the
       transistors
     - >= -20
     - -18.55
     - -16.42
     - -15.50
     - dBm
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Input 1 dB compression at 28 GHz, low range, from a transient of the
       transistors
     - >= -15
     - -4.90
     - -4.00 (bound)
     - -4.00 (bound)
     - dBm
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Greatest gain expansion over the compression sweep, high range
     - <= 0.5
     - 0
     - 0
     - 0
     - dB
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Greatest gain expansion over the compression sweep, low range
     - <= 0.5
     - 0.568
     - 2.27
     - 4.14
     - dB
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - missed on the schematic, pending

   * - Peak collector-emitter voltage of Q2 and Q3 at the input 1 dB point,
       high range
     - <= 1.6
     - 1.33
     - 1.47
     - 1.54
     - V
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Peak collector-emitter voltage of Q2 and Q3 at the input 1 dB point,
       low range
     - <= 1.6
     - 1.67
     - 1.83
     - 2.05
     - V
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - missed on the schematic, pending

   * - Interstage nodes whose impedance shows a natural frequency in the right
       half plane, both ranges
     - <= 0
     - 0
     - 0
     - 0
     -
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Non-harmonic content of the output at the end of the closed loop's low
       interval
     - <= -40
     - -52.37
     - -48.36
     - -46.18
     - dBc
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Gain, high range, least over 26.5 to 31.5 GHz, with vcc and vddd each
       through 0 to 100 pH and 0 or 0.2 ohm
     - >= 14
     - 14.47
     - 16.90 (least at tt)
     - 19.06
     - dB
     - extracted core and detector schematic, 4 corners at 18 settings
     - ka_driver
     - met on the schematic

   * - Range step at 28 GHz, high range less low range, with vcc and vddd each
       through 0 to 100 pH and 0 or 0.2 ohm
     - 8 to 12
     - 8.20
     - 9.00 (least at tt)
     - 10.53
     - dB
     - extracted core and detector schematic, 4 corners at 18 settings
     - ka_driver
     - met on the schematic

   * - Greatest AM-AM error of the fitted stage laws, up to 1 dB past each
       stage's own compression
     - <= 0.2
     - 0.073
     - 0.097
     - 0.138
     - dB
     - envelope model, 4 corners
     - ka_driver
     - met

   * - Lower threshold of the detector above its level with no input, so that
       no input reads weak
     - >= 0
     - 14.34
     - 18.95
     - 23.62
     - mV
     - detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Lower threshold above the level with no input, over mismatch
     - >= 0
     - 11.76
     - 18.92 (mean)
     - 23.90
     - mV
     - detector schematic, 30 samples at tt
     - ka_driver
     - met on the schematic

   * - Sigma of the detector's whole offset referred to vdet (rectifier,
       replica, sinks, comparator)
     - <= 3.7
     - 3.16
     - 3.16
     - 3.16
     - mV
     - detector schematic, sigma of 30 samples at tt
     - ka_driver
     - met on the schematic

   * - Input level of the upper threshold less that of the lower, less the
       level shift at m1 between ranges
     - >= 3
     - 6.03
     - 6.03
     - 6.03
     - dB
     - detector schematic, tt only
     - ka_driver
     - met on the schematic

   * - Hysteresis of the detector's two thresholds in input level, over
       mismatch
     - >= 3
     - 5.25
     - 6.09 (mean)
     - 7.70
     - dB
     - detector schematic, 30 samples at tt
     - ka_driver
     - met on the schematic

   * - Current of the detector and comparator from vcc, greater of the two
       thresholds
     - <= 1.5
     - 0.522
     - 0.522
     - 0.522
     - mA
     - detector schematic, tt only
     - ka_driver
     - met on the schematic

   * - Gain at 28 GHz, high range, with the detector less without it
     - -0.2 to 0.2
     - -0.150
     - -0.150
     - -0.150
     - dB
     - extracted core and detector schematic, tt only
     - ka_driver
     - met on the schematic

   * - S11 at 28 GHz, high range, with the detector less without it
     - -0.3 to 0.3
     - -0.154
     - -0.154
     - -0.154
     - dB
     - extracted core and detector schematic, tt only
     - ka_driver
     - met on the schematic

   * - Noise figure at 28 GHz, high range, with the detector less without it
     - -0.1 to 0.1
     - 0.026
     - 0.026
     - 0.026
     - dB
     - extracted core and detector schematic, tt only
     - ka_driver
     - met on the schematic

   * - Level at m1 against the input, high range less low range, at 28 GHz
     - <= 1.5
     - 0.911
     - 0.911
     - 0.911
     - dB
     - extracted core and detector schematic, tt only
     - ka_driver
     - met on the schematic

   * - High range's input P1dB less the input at which the loop leaves the
       high range
     - 2.5 to 6.5
     - -0.477
     - 2.61
     - 5.72
     - dB
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - missed on the schematic, pending

   * - Input at which the loop leaves the high range less the input at which
       it returns
     - >= 3
     - 5.00
     - 6.00
     - 7.50
     - dB
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Levels of the high-range sweep from 1 dB over the upper threshold up
       that read weak
     - <= 0
     - 0
     - 0
     - 0
     -
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Levels of the low-range sweep from 1 dB over the lower threshold up
       that read weak
     - <= 0
     - 0
     - 0
     - 0
     -
     - extracted core and detector schematic, 4 corners
     - ka_driver
     - met on the schematic

   * - Stage-1 collector current, low range against high range
     - -1 to 1
     - 0.024
     - 0.039
     - 0.047
     - \%
     - extracted core, 3 corners
     - ka_driver_core
     - met

A typical figure marked (mean) is the mean of the samples of a mismatch row.

A typical figure marked (least at tt) is the least of a row's figures over its
own settings at tt, such as the supply wiring of row gain_high_wiring.

A figure marked (bound) is the last input level of a compression sweep that
ended before the gain had dropped by 1 dB, so the compression point at that
corner lies above it.

.. generated characteristics end

5.2 Closed loop
---------------

The closed-loop transient (transient bench) runs the whole IP from reset with
auto high, hold 0 and a 500 MHz clock, and drives rfin with a 28 GHz tone at
-38 dBm for 22 ns, -14 dBm for 22 ns and -38 dBm again for 19 ns. Each
interval must end in its own range (high, low, high) with no extra change,
and a loop error is a wrong, missing or extra change. Each decision is timed
from the start of its interval. The first includes the reset, released at
2 ns, and the clock cycles before the loop takes the path.

The thresholds come from the compression bench, which records the comparator
at every 1.5 ns level of its stepped tone, 1 dB a step near the thresholds.
Pin_up is the midpoint between the last level that reads weak and the first
that reads strong in the high range, and Pin_down the same in the low range,
where the comparator takes the lower threshold. The back-off is the high
range's input P1dB from the same sweep less Pin_up, and the hysteresis is
Pin_up less Pin_down. Because the comparator decides slowly near a
threshold (section 4), a 1.5 ns level can read Pin_up one or two levels
late.

.. generated loop begin

This table is generated by doc/plots.tcl. The decisions and loop errors come
from the transient bench in the run folder build/signoff/ka_driver
(clean-clone run of .ci/run at commit 3b564b6), written 2026-12-26 15:41 UTC,
simulated on the extracted core and detector schematic. The thresholds,
back-off and hysteresis come from the compression bench in the run folder
build/signoff/ka_driver (clean-clone run of .ci/run at commit 3b564b6),
written 2026-12-26 15:41 UTC, simulated on the extracted core and detector
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop errors
     - Decision 1 (ns)
     - Decision 2 (ns)
     - Decision 3 (ns)
     - Pin_up (dBm)
     - Pin_down (dBm)
     - Back-off (dB)
     - Hysteresis (dB)

   * - tt
     - 0
     - 17.17
     - 9.16
     - 11.17
     - -19.02
     - -25.02
     - 2.61
     - 6.00

   * - slow_hot
     - 0
     - 17.21
     - 9.19
     - 11.21
     - -15.02
     - -22.52
     - -0.48
     - 7.50

   * - slow_cold
     - 0
     - 17.21
     - 9.19
     - 11.21
     - -20.02
     - -26.52
     - 1.47
     - 6.50

   * - fast_cold
     - 0
     - 17.15
     - 9.13
     - 11.15
     - -23.02
     - -28.02
     - 5.72
     - 5.00

.. generated loop end

5.3 Rated input
---------------

The rated input of a range is the greatest available input power at 28 GHz
at which the collector peaks of Q2 and Q3 stay at or below 1.6 V, the
vce_max of the npn13G2 model card. It is interpolated between the two levels
of the compression sweep on either side of it. Above it the transistors run
outside the range that their model is fitted to. In the low range, which is
class AB at its drive, the collectors pass 1.6 V before the chain loses
1 dB (section 8).

.. generated rated-input begin

This table is generated by doc/plots.tcl from the compression bench in the run
folder build/signoff/ka_driver (clean-clone run of .ci/run at commit 3b564b6),
written 2026-12-26 15:41 UTC, simulated on the extracted core and detector
schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - High range (dBm)
     - Low range (dBm)

   * - tt
     - -13.45
     - -9.24

   * - slow_hot
     - -10.06
     - -6.57

   * - slow_cold
     - -11.46
     - -7.84

   * - fast_cold
     - -15.82
     - -11.72

.. generated rated-input end

5.4 Range logic and power
-------------------------

The flow bench places and routes range_ctrl on a 150 um by 150 um die with
the kit's stock OpenROAD flow. The power row counts the vcc current, the four
reference currents at the supply voltage and the vddd current of the
boundary cells, but not the range logic, whose power comes from the flow at
500 MHz. The two are added below.

.. generated logic begin

This table is generated by doc/plots.tcl from the flow bench in the run folder
build/signoff/ka_driver (clean-clone run of .ci/run at commit 3b564b6),
written 2026-12-26 15:41 UTC.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Value
     - Unit

   * - Standard cells, fill left out
     - 182
     -

   * - Standard-cell area
     - 2817.8
     - um2

   * - Power at 500 MHz, slow Liberty corner
     - 0.969
     - mW

   * - Power at 500 MHz, fast Liberty corner
     - 1.48
     - mW

The power of the amplifier comes from the power bench at tt in the run folder
build/signoff/ka_driver (clean-clone run of .ci/run at commit 3b564b6),
written 2026-12-26 15:41 UTC, simulated on the extracted core and detector
schematic. The range logic's is the greater of its two Liberty corners in the
flow bench above, at 500 MHz. The two were simulated apart, and their sum is
taken by hand.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Part
     - Power (mW)

   * - Amplifier, detector and boundary cells at tt, greater range
       (power.pdc_mw)
     - 34.79

   * - Range logic, fast Liberty corner (flow.logic_power_fast_mw)
     - 1.48

   * - Sum
     - 36.27

.. generated logic end

6. Typical curves
=================

Every curve below is drawn from the simulation results in a sign-off run
folder, and its caption names the run, the corners and what was simulated.
The S-parameters come from the sparam bench and the noise figure from the
noise bench, in which the input-referred noise is referred to the EMF of a
50 ohm source at 290 K. The output power of the transistors is fitted to each
2 dB step of the compression bench's stepped 28 GHz tone.

.. generated curves begin

These figures are generated by doc/plots.tcl from the run folder
build/signoff/ka_driver (clean-clone run of .ci/run at commit 3b564b6).

.. figure:: plots/s21.png

   S21 of both ranges against frequency at tt, slow_hot and fast_cold,
   simulated on the extracted core and detector schematic in run
   build/signoff/ka_driver of 2026-12-26 15:41 UTC. Solid lines are the high
   range and dashed lines the low range. The band from 26.5 to 31.5 GHz is
   shaded.

.. figure:: plots/s11.png

   S11 of both ranges against frequency at tt, slow_hot and fast_cold,
   simulated on the extracted core and detector schematic in run
   build/signoff/ka_driver of 2026-12-26 15:41 UTC. Solid lines are the high
   range and dashed lines the low range. The band from 26.5 to 31.5 GHz is
   shaded.

.. figure:: plots/s22.png

   S22 of both ranges against frequency at tt, slow_hot and fast_cold,
   simulated on the extracted core and detector schematic in run
   build/signoff/ka_driver of 2026-12-26 15:41 UTC. Solid lines are the high
   range and dashed lines the low range. The band from 26.5 to 31.5 GHz is
   shaded.

.. figure:: plots/noise_figure.png

   Noise figure of the high range against frequency at tt, slow_hot and
   fast_cold, simulated on the extracted core and detector schematic in run
   build/signoff/ka_driver of 2026-12-26 15:41 UTC.

.. figure:: plots/compression_tt.png

   Output against input power at 28 GHz, both ranges, at tt. The points are
   the transistor chain, simulated on the extracted core and detector
   schematic in run build/signoff/ka_driver of 2026-12-26 15:41 UTC, each
   fitted over the last 0.5 ns of its 2 dB step. The lines are the envelope
   model of run build/signoff/ka_driver, swept 2026-12-26 15:37 UTC.

.. generated curves end

6.1 Closed loop
---------------

The closed-loop plot shows the transient of section 5.2 at tt. The range
trace is the core's range input, after the sg13g2_buf_4, scaled to vddd.

.. generated loop-plot begin

This figure is generated by doc/plots.tcl.

.. figure:: plots/closed_loop_tt.png

   The closed loop at tt against time: the available input power, the output
   power into 50 ohm and the range at the core's input, simulated on the
   extracted core and detector schematic in the run folder
   build/signoff/ka_driver (clean-clone run of .ci/run at commit 3b564b6),
   written 2026-12-26 15:41 UTC. Each power is fitted over one 28 GHz cycle.
   The dashed line is the range that each interval must end in. The decisions
   took 17.17, 9.16 and 11.17 ns from the starts of their intervals, and the
   bench counted 0 loop errors.

.. generated loop-plot end

7. Use of the envelope model
============================

model/ka_driver.sv is a real-number SystemVerilog model of the signal path at
28 GHz for system simulation. Its ports carry complex envelopes as in-phase
and quadrature parts in volts peak, as listed below.

=======  =========  ===========  ===================================================
Port     Direction  Type         Meaning
=======  =========  ===========  ===================================================
in_i     input      real         incident wave at rfin, in-phase part, V peak
in_q     input      real         incident wave at rfin, quadrature part, V peak
range    input      logic        1 high range, 0 low range
out_i    output     real         voltage across the 50 ohm load at rfout, in phase
out_q    output     real         voltage across the 50 ohm load at rfout, quadrature
=======  =========  ===========  ===================================================

The available input power is ``|in|^2 / 100 ohm`` and the output power
``|out|^2 / 100 ohm``. An X or Z on range sets both outputs to NaN, which
no later comparison passes, so a testbench that leaves range unknown sees no plausible
power.

The chain is stage 1, which is common to both ranges, followed by stages 2
and 3 of the selected range. Between stages the envelope is a current, the
interstage node's voltage over that node's small-signal impedance, so the
small-signal gains of stages 1, 2 and 3 are in S, A/A and ohm and multiply
to the chain's voltage gain. Every stage follows the same law of its input magnitude r::

    u = GAIN r / SAT
    v = (r / EXPAND_AT)^2
    G(r)   = GAIN (1 + EXPAND v) / (1 + v) / (1 + u^(2 SMOOTH))^(1 / (2 SMOOTH))
    phi(r) = PHASE_DEG + PM_EXPAND_DEG v / (1 + v) + PM_SAT_DEG u^2 / (1 + u^2)
    y      = G(r) exp(j phi(r)) x

The five parameter sets below each hold the eight parameters GAIN,
PHASE_DEG, SAT, SMOOTH, EXPAND, EXPAND_AT, PM_EXPAND_DEG and PM_SAT_DEG. SAT
sets the compression, EXPAND the gain rise that a stage biased near class AB
shows before it compresses, and the PM parameters the phase turns that come
with each.

==============  =========================================
Prefix          Stage
==============  =========================================
S1\_            stage 1, both ranges
S2_HIGH\_       stage 2, high range
S2_LOW\_        stage 2, low range
S3_HIGH\_       stage 3, high range
S3_LOW\_        stage 3, low range
==============  =========================================

Every parameter of model/ka_driver.sv defaults to NaN, so the model's
output is NaN until a parameter set is passed to it. The fitted values come from
the model bench (benches/model.tcl) of a sign-off run. At each corner it
drives one stage at a time, in place in the whole chain on the extracted
core, with a stepped 28 GHz tone, fits the law above to every level of each
stage's table with model/fit.tcl, and writes the parameters as localparam lines to
ka_driver_params.svh in spec/model/CORNER/ of the run folder. A testbench
includes that file and passes its values to the model's parameters, as
model/sweep.sv does. The model bench then sweeps the fitted model from -50 to
+10 dBm in 0.05 dB steps in both ranges (sweep.txt in the same folder), takes
the input 1 dB compression point of each range, and compares its gain with
the transistor gain of the whole chain at 28 GHz. The compression point is
searched only as far as the stage benches drove each stage, and beyond that
the model is an extrapolation. The same bench prints the transistors' own
input 1 dB point, from the stage-1 record in which the whole chain is driven
from rfin, beside the model's.

The model holds no frequency response, noise, port match or DC behaviour,
and the range takes effect at once, whereas the circuit does not settle at
once after a range edge. It runs under Icarus Verilog with
``iverilog -g2012``. model/sweep.sv and model/ka_driver_tb.sv include
model/envelope.svh, so they are compiled with ``-I model``.

8. Open items
=============

The following items are open. Sign-off ends with ``SIGNOFF OPEN`` rather than
``SIGNOFF PASS`` while any of them stands.

.. generated open-items begin

This list is generated by doc/plots.tcl from signoff/pending, as it stood on
2026-12-26 16:01 UTC.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason

   * - ``ka_driver:spec:backoff``
     - 2.61 dB at tt, -0.48 at slow_hot, 1.47 at slow_cold, 5.72 at fast_cold
       (compression, extracted core and detector schematic); the thresholds
       are PTAT at m1, while stage 1's gain to m1 spreads 12.7 to 15.3 dB over
       the corners and no PTAT law fits both cold corners, and the
       comparator's delay near its trip point reads Pin_up one or two 1 dB
       steps late in the 1.5 ns dwell

   * - ``ka_driver:spec:expansion_low``
     - 4.14 dB at fast_cold (2.27 dB at tt) on the extracted core with the
       detector; Q2 at about 1 mA and Q3 at about 6 mA in the low range are
       class AB at their drive, and the gain rises with the drive before it
       compresses; the attempts on record show it out of reach without a base
       feed for Q2 that is stiff in current

   * - ``ka_driver:spec:collector_peak_low``
     - 2.05 V at fast_cold (1.67 V at best) on the extracted core with the
       detector; the low range compresses at a higher drive than the high
       range, and the collectors swing past vce_max before it does; it waits
       on expansion_low

.. generated open-items end
