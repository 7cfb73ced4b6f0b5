* matched 6.0206 dB pi attenuator (150, 37.5, 150 ohm) fed from 50 ohm, all at 290 K
* by dtemp = -10.15 on a circuit at 27 C; noiseless 50 ohm load (a VCCS).  NF = 6.0206 dB.
V1 src 0 dc 0 ac 1
Rs src in 50 dtemp=-10.15
R1 in 0 150 dtemp=-10.15
R2 in out 37.5 dtemp=-10.15
R3 out 0 150 dtemp=-10.15
Gload out 0 out 0 20m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(out) V1 lin 237 1g 60g
setplot noise1
wrdata nz_atten_dtemp.dat onoise_spectrum inoise_spectrum
quit
.endc
.end
