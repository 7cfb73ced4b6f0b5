* Parallel RC, 28 points from 1 to 500 GHz
* =============================================================================
* st_rc_few.cir   Parallel RC on a sweep of 28 points
* =============================================================================
Iprobe    0        n        dc 0 ac 1
R1        n        0        50
C1        n        0        0.2p

.control
set num_threads=1
ac dec 10 1e9 5e11
let z = v(n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata st_rc_few.dat z
quit
.endc
.end
