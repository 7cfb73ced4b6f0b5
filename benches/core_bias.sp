* ka_driver_core operating point in both ranges
* =============================================================================
* core_bias.sp   Stage currents of the core in both ranges
* =============================================================================
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/manual.sp

Rport1    in       0        50
Rport2    out      0        50
Vrange    rdrive   0        {vdd}

.include benches/oppoint.sp

.end
