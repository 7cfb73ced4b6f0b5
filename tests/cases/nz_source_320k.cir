* lone 50 ohm resistor at 320 K (dtemp = +19.85 on a circuit at 27 C), open circuit
V1 x 0 dc 0 ac 1
Rx x 0 1
R1 out 0 50 dtemp=19.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(out) V1 lin 237 1g 60g
setplot noise1
wrdata nz_source_320k.dat onoise_spectrum inoise_spectrum
quit
.endc
.end
