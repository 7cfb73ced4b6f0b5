* =============================================================================
* passives.sp   Lumped inductor, line and terminal models, Q = 15
* =============================================================================
* The kit has no inductor model, so spirals, lines and the wiring at each HBT
* terminal are lumped here, outside the drawn core. The loss is a series
* resistor of omega*L/Q at 28 GHz, which ngspice treats as a noisy resistor,
* so these models add their thermal noise to .noise runs.

* Angular frequency at 28 GHz (2 pi 28e9) and pi; ngspice expressions have no pi
.param omega28 = 1.759291886e11
.param pi_     = 3.141592654

* -----------------------------------------------------------------------------
* Inductor with Q = 15 at 28 GHz
* -----------------------------------------------------------------------------
.subckt inductor_q15 a b l=100p
.param rloss = {omega28*l/15}
Lbody    a  mid  {l}
Rloss    mid b   {rloss}
.ends inductor_q15

* -----------------------------------------------------------------------------
* Line section, one pi cell with Q = 15 at 28 GHz
* -----------------------------------------------------------------------------
* z0 is the characteristic impedance and deg the electrical length at 28 GHz.
* One cell holds up to about 45 degrees within a few percent of a real line.
.subckt line_q15 a b gnd z0=100 deg=20
.param theta = {deg*pi_/180}
.param lser  = {z0*sin(theta)/omega28}
.param cend  = {tan(theta/2)/(omega28*z0)}
.param rloss = {omega28*lser/15}
Lbody    a    mid  {lser}
Rloss    mid  b    {rloss}
Cend_a   a    gnd  {cend}
Cend_b   b    gnd  {cend}
.ends line_q15

* -----------------------------------------------------------------------------
* HBT terminal wiring, strap resistance and 5 pH
* -----------------------------------------------------------------------------
* RC extraction sees no inductance, and the core's extraction carries no
* wire resistance, so every bench places this at each HBT terminal between
* the core pin and the network. r is the strap's resistance in ohm.
.subckt terminal a b r=0
Rstrap   a    mid  {r}
xwire    mid  b    inductor_q15 l=5p
.ends terminal
