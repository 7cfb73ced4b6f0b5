* Two unstable resonances, 5.0 and 29.1 GHz, behind an RC
* =============================================================================
* st_pair_neg.cir   Two negative-G tanks in series behind an RC
* =============================================================================
Iprobe    0        n        dc 0 ac 1
Rs        n        a        50
Cs        n        a        50f

R1        a        b        -150
L1        a        b        2n
C1        a        b        0.5p

R2        b        0        -150
L2        b        0        0.3n
C2        b        0        0.1p

.control
set num_threads=1
ac dec 100 1e7 5e11
let z = v(n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata st_pair_neg.dat z
quit
.endc
.end
