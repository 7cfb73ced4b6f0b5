* gain block from controlled sources, k < 1 (least at 1 GHz)
* Y11 = 1/200 + 1/(20 + 1/(jw 0.3p)), Y12 = 0.002, Y21 = 0.04, Y22 = 1/100 (siemens)
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Rin p1 0 200
Rb p1 b 20
Cb b 0 0.3p
Gr p1 0 p2 0 0.002
Gf p2 0 p1 0 0.04
Rout p2 0 100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
sp lin 237 1g 60g
wrdata sp_gain_k_lt1.dat S_1_1 S_2_1 S_1_2 S_2_2
quit
.endc
.end
