* unmatched resistive pi: 100 ohm shunt at port 1, 50 ohm series, 200 ohm shunt at port 2
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
R1 p1 0 100
R2 p1 p2 50
R3 p2 0 200
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
sp lin 237 1g 60g
wrdata sp_pi.dat S_1_1 S_2_1 S_1_2 S_2_2
quit
.endc
.end
