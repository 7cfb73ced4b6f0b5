* =============================================================================
* solver.sp   KLU solver for the long benches of the extracted core
* =============================================================================
* The extracted core's coupling capacitors leave the default solver a matrix
* that it orders badly, and KLU factors it about thirty times faster. KLU
* finds the emitter of a switched-off unit too weakly tied for the operating
* point at slow_cold, so every node gets 1 Tohm to ground. The noise bench
* stays on the default solver, because KLU breaks .noise.
.options klu rshunt=1e12
