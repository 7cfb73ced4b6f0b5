* High-Q tank, 15.9 GHz, Q 10, on a sweep of 10 points a decade
* =============================================================================
* st_coarse.cir   High-Q tank on a coarse sweep
* =============================================================================
Iprobe    0        n        dc 0 ac 1
R1        n        0        500
L1        n        0        0.5n
C1        n        0        0.2p

.control
set num_threads=1
ac dec 10 1e6 5e11
let z = v(n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata st_coarse.dat z
quit
.endc
.end
