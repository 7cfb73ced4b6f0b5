* lossy line (LTRA, R L C per metre, 0.1 m): Z0 = sqrt(L/C) = 50 ohm at high frequency,
* |S21| -> exp(-R len / (2 Z0)) = exp(-0.1)
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
O1 p1 0 p2 0 lline
.model lline ltra r=100 l=250n c=100p len=0.1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
sp lin 237 1g 60g
wrdata sp_line.dat S_1_1 S_2_1 S_1_2 S_2_2
quit
.endc
.end
