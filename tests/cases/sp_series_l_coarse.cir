* series L of 1 nH, on a coarse sweep (40 points, 1.513 GHz apart): 28 GHz falls between points
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
L1 p1 p2 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
sp lin 40 1g 60g
wrdata sp_series_l_coarse.dat S_1_1 S_2_1 S_1_2 S_2_2
quit
.endc
.end
