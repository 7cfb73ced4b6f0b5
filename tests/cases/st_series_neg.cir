* Two negative-G tanks in series, unstable with the node shorted
* =============================================================================
* st_series_neg.cir   Two negative-G tanks in series, no series RC
* =============================================================================
Iprobe    0        n        dc 0 ac 1
R1        n        b        -150
L1        n        b        2n
C1        n        b        0.5p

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
wrdata st_series_neg.dat z
quit
.endc
.end
