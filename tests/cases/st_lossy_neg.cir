* Stable node with negative real part above 3.6 GHz
* =============================================================================
* st_lossy_neg.cir   Negative resistor, lossy inductor and capacitor
* =============================================================================
Iprobe    0        n        dc 0 ac 1
C1        n        0        1.3p
Rneg      n        0        -10.5
Rl        n        l        10
Ll        l        0        0.1n

.control
set num_threads=1
ac dec 100 1e7 5e11
let z = v(n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata st_lossy_neg.dat z
quit
.endc
.end
