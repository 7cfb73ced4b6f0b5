* ka_driver S-parameters in both ranges, 1 to 60 GHz
* =============================================================================
* sparam.sp   S-parameters of both ranges, 1 to 60 GHz
* =============================================================================
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/manual.sp

* -----------------------------------------------------------------------------
* Ports and range
* -----------------------------------------------------------------------------
Vport1    in       0        dc 0 ac 1 portnum 1 z0 50
Vport2    out      0        dc 0 ac 0 portnum 2 z0 50
Vrange    rdrive   0        {vdd}

* The switched reference units' emitters hang on open switches in the high
* range, so every node gets 1 Tohm to ground, as in the KLU benches: without
* it the operating point needs gmin stepping, most of each run's time.
.options rshunt=1e12

.include benches/oppoint.sp

* -----------------------------------------------------------------------------
* Both ranges in one run, so a mismatch sample holds for both
* -----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

alter vrange dc = $range_high
sp lin 237 1e9 60e9
wrdata sparam_high.dat S_1_1 S_2_1 S_1_2 S_2_2

alter vrange dc = 0
sp lin 237 1e9 60e9
wrdata sparam_low.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
