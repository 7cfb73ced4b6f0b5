* Tank of 15.9 GHz swept from 2 GHz
* =============================================================================
* st_late_start.cir   Tank swept from 2 GHz
* =============================================================================
Iprobe    0        n        dc 0 ac 1
R1        n        0        200
L1        n        0        0.5n
C1        n        0        0.2p

.control
set num_threads=1
ac dec 100 2e9 5e11
let z = v(n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata st_late_start.dat z
quit
.endc
.end
