* ka_driver DC power from a transient, both ranges
* =============================================================================
* power.sp   DC power of both ranges from a transient
* =============================================================================
* The idle current is taken from a transient rather than the operating point
* alone, so a state the operating point reaches falsely does not pass. Each
* range holds 20 ns, which covers the HBT self-heating, and the last 10 ns of
* each are averaged. The power counts the vcc current and the four reference
* currents, all at the supply voltage, because on chip the references are
* drawn from vcc, and the vddd current of the boundary cells. The range
* logic's own power comes from its flow.
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/manual.sp

Rport1    in       0        50
Rload     out      0        50
Vrange    rdrive   edges    {vdd}
Vedges    edges    0        pwl(0 0 20n 0 20.02n {-vdd})

.include benches/oppoint.sp

.control
save i(vsupply) v(vsupply) i(vlogic) v(vlogic) @biref1[i] @biref2[i] @biref3[i] @birefd[i]
tran 20p 40n
let pdc = v(vsupply)*(-i(vsupply) + @biref1[i] + @biref2[i] + @biref3[i] + @birefd[i]) - v(vlogic)*i(vlogic)
meas tran pdc_high_w avg pdc from=10n to=20n
meas tran pdc_low_w  avg pdc from=30n to=40n
let pdc_high_mw = 1000*pdc_high_w
let pdc_low_mw  = 1000*pdc_low_w
let pdc_mw      = pdc_high_mw
if pdc_low_mw > pdc_high_mw
  let pdc_mw = pdc_low_mw
end
echo "pdc_high_mw = $&pdc_high_mw"
echo "pdc_low_mw = $&pdc_low_mw"
echo "pdc_mw = $&pdc_mw"
.endc

.end
