* =============================================================================
* solver.sp   KLU solver for the long benches of the extracted core
* =============================================================================
* The extracted core's coupling capacitors leave the default solver a matrix
* that it orders badly, and KLU factors it about thirty times faster. KLU
* finds the emitter of a switched-off unit too weakly tied for the operating
* point at slow_cold, so every node gets 1 Tohm to ground. KLU has only a
* relative pivot tolerance, and at its default of 1e-3 it took a near-zero
* pivot in the first Newton step at slow_hot for some node orders; 0.1 keeps
* it off them. The noise bench stays on the default solver, because KLU
* breaks .noise.
.options klu rshunt=1e12 pivrel=0.1
