* matched 6.0206 dB pi attenuator (150, 37.5, 150 ohm) fed from 50 ohm, every resistor
* given temp=16.85 (290 K); noiseless 50 ohm load (a VCCS).  NF = 6.0206 dB if the
* simulator honours the instance temperature in the noise.
V1 src 0 dc 0 ac 1
Rs src in 50 temp=16.85
R1 in 0 150 temp=16.85
R2 in out 37.5 temp=16.85
R3 out 0 150 temp=16.85
Gload out 0 out 0 20m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(out) V1 lin 237 1g 60g
setplot noise1
wrdata nz_atten_temp.dat onoise_spectrum inoise_spectrum
quit
.endc
.end
