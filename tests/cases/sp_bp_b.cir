* series L-C band-pass, 1.2 nH and 22 fF (resonance 30.97 GHz)
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
L1 p1 m 1.2n
C1 m p2 22f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
sp lin 237 1g 60g
wrdata sp_bp_b.dat S_1_1 S_2_1 S_1_2 S_2_2
quit
.endc
.end
