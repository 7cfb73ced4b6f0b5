* Node whose shorted circuit oscillates near 8.4 GHz
* =============================================================================
* st_shorted_neg.cir   Negative-resistance network in series with a lossy LC
* =============================================================================
Iprobe    0        n        dc 0 ac 1
C1        n        a        1.3p
Rneg      n        a        -10.5
Rl        n        l        10
Ll        l        a        0.1n

Rb        a        b        1
Lb        b        0        0.5n
Cb        a        0        0.1p
Rp        a        0        200

.control
set num_threads=1
ac dec 100 1e7 5e11
let z = v(n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata st_shorted_neg.dat z
quit
.endc
.end
