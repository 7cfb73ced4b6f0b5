* =============================================================================
* output_match.sp   Shunt collector inductor of the output match
* =============================================================================
* Cout, the series MIM to rfout, is in the core. Lco also feeds Q3.

.subckt output_match c vcc lco=150p
xlco     c    vcc  inductor_q15 l={lco}
.ends output_match
