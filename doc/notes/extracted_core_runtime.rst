===========================================
Extracted core too slow for the transients
===========================================

Failure
   With the core simulated from Magic's extraction, the transient and
   compression benches ran past their 20 minute limit at every corner. A
   0.5 ns piece of the transient took 22.6 s on the extraction against
   1.3 s on the schematic.

Cause
   Magic writes every MOS finger as its own device (216 instead of 10),
   keeps 11 shorted dummy HBTs whose self-heating node has no power to
   settle on, and adds 692 coupling capacitors, which the default solver
   orders badly (8.4 s of the 10.2 s went to matrix factoring once the
   devices were reduced).

Fix
   ``make extract`` runs layout/reduce.tcl, which merges parallel fingers
   into one device with ng fingers and drops the shorted dummies, as LVS
   does, and keeps every capacitor. The transient, compression and
   stability decks use the KLU solver (benches/solver.sp). The same piece
   then takes 1.1 s, and the transient bench 66 s at tt.
