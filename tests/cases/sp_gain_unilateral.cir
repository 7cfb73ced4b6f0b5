* unilateral gain block from controlled sources: S12 = 0, so Rollett k is unbounded
* Y11 = 1/100, Y12 = 0, Y21 = 0.04, Y22 = 1/100 (siemens): S11 = S22 = 1/3, S21 = -16/9
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Rin p1 0 100
Gf p2 0 p1 0 0.04
Rout p2 0 100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
sp lin 237 1g 60g
wrdata sp_gain_unilateral.dat S_1_1 S_2_1 S_1_2 S_2_2
quit
.endc
.end
