* =============================================================================
* input_match.sp   Shunt inductor of the input L-match
* =============================================================================
* Cin and the bypass Cbp are MIMs in the core. Lin returns to ground through
* Cbp, never to vcc, because it sits on the DC base node of Q1.

.subckt input_match b1x cbp lin=250p
xlin     b1x  cbp  inductor_q15 l={lin}
.ends input_match
