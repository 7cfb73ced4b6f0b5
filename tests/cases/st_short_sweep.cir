* Tank of 15.9 GHz swept only to 5 GHz, still inductive
* =============================================================================
* st_short_sweep.cir   Tank swept short of its capacitive limit
* =============================================================================
Iprobe    0        n        dc 0 ac 1
R1        n        0        200
L1        n        0        0.5n
C1        n        0        0.2p

.control
set num_threads=1
ac dec 100 1e7 5e9
let z = v(n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata st_short_sweep.dat z
quit
.endc
.end
