* Stable node: parallel RLC tank, 15.9 GHz, Q 4
* =============================================================================
* st_tank.cir   Parallel RLC tank with positive G
* =============================================================================
Iprobe    0        n        dc 0 ac 1
R1        n        0        200
L1        n        0        0.5n
C1        n        0        0.2p

.control
set num_threads=1
ac dec 100 1e7 5e11
let z = v(n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata st_tank.dat z
quit
.endc
.end
