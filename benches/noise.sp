* ka_driver noise figure, high range, 20 to 40 GHz
* =============================================================================
* noise.sp   Noise figure of the high range by .noise
* =============================================================================
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/manual.sp

* -----------------------------------------------------------------------------
* Source at 290 K, noiseless load, range high
* -----------------------------------------------------------------------------
* The load's noise belongs to the next stage, so the load is made noiseless.
* ngspice 45 gives a resistor with temp=16.85 the noise of 317 K, so the source
* is set to 290 K by dtemp instead, from the circuit temperature that the
* lone resistor Rthermo reads out of its own noise.
Vsource   src      0        dc 0 ac 1
Rsource   src      in       50
Rload     out      0        50 noisy=0
Vrange    rdrive   0        {vdd}

Vthermo   thermo   0        dc 0 ac 1
Rthermo   thermo   tprobe   50

* -----------------------------------------------------------------------------
* Check of the source definition
* -----------------------------------------------------------------------------
* A lone copy of the source resistor, whose open-circuit density the
* measurement compares with 4kT0R.
Vcheck    check    0        dc 0 ac 1
Rcheck    check    probe    50

.include benches/oppoint.sp

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* source to 290 K
noise v(tprobe) vthermo lin 3 27e9 29e9
setplot noise1
let kelvin = onoise_spectrum[0]^2/(4*1.380649e-23*50)
let dtemp  = 290 - kelvin
alter rsource dtemp = $&dtemp
alter rcheck  dtemp = $&dtemp

noise v(out) vsource lin 81 20e9 40e9
setplot noise3
wrdata noise_high.dat inoise_spectrum

noise v(probe) vcheck lin 81 20e9 40e9
setplot noise5
wrdata noise_source.dat onoise_spectrum
.endc

.end
