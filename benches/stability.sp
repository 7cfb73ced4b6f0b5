* ka_driver interstage node impedances, both ranges, 10 MHz to 10 THz
* =============================================================================
* stability.sp   Driving-point impedance of every interstage node
* =============================================================================
* A 1 A AC probe at one node at a time, with both ports terminated, gives the
* node's impedance with its actual source and load. The phase of each is
* unwrapped in the measurement, where a net turn shows a natural frequency in
* the right half plane.
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/manual.sp

Rport1    in       0        50
Rport2    out      0        50
Vrange    rdrive   0        {vdd}

* -----------------------------------------------------------------------------
* Probes, all off until altered
* -----------------------------------------------------------------------------
Iprobe1   0   xdut.c1x   dc 0 ac 0
Iprobe2   0   xdut.m1    dc 0 ac 0
Iprobe3   0   xdut.b2x   dc 0 ac 0
Iprobe4   0   xdut.c2x   dc 0 ac 0
Iprobe5   0   xdut.m2    dc 0 ac 0
Iprobe6   0   xdut.b3x   dc 0 ac 0

.include benches/oppoint.sp

.include benches/solver.sp

* The extracted core has resonances near 540 GHz whose phase turns by about
* 90 deg in 12 GHz, so the sweep takes 400 points a decade.

* `alter @iprobe1[acmag]` spoils the next operating point in ngspice 45, so
* the probes are switched with the plain form `alter iprobe1 acmag`.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

foreach high 1 0
  if $high = 1
    set range = high
    alter vrange dc = $range_high
  else
    set range = low
    alter vrange dc = 0
  end
  set index = 1
  foreach node c1x m1 b2x c2x m2 b3x
    alter iprobe$index acmag = 1
    ac dec 400 1e7 1e13
    let z = v(xdut.$node)
    wrdata stability_{$range}_{$node}.dat z
    alter iprobe$index acmag = 0
    destroy
    let index = $index + 1
    set index = "$&index"
  end
end
alter vrange dc = $range_high
.endc

.end
