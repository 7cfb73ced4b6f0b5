* ka_driver range step against the stage 2 and stage 3 mirror ratios
* =============================================================================
* step_sweep.sp   Range step against the stage 2 and stage 3 mirror ratios
* =============================================================================
* The chain stays in the high range while the fixture divides iref2 and iref3
* by ratio2 and ratio3, which moves the stage currents as the switched units
* do. Each pair adds a row to step_sweep.dat. The low range itself, with its
* switched units, is printed last as step265_db, step28_db and step315_db.
.include ip/ka_driver.sp
.include benches/fixture.sp
.include benches/manual.sp

Vport1    in       0        dc 0 ac 1 portnum 1 z0 50    $ 50 ohm source port
Vport2    out      0        dc 0 ac 0 portnum 2 z0 50    $ 50 ohm load port
Vrange    rdrive   0        {vdd}                        $ high range throughout the sweep

.control
option numdgt=7
set range_high = $&@vrange[dc]

* -----------------------------------------------------------------------------
* High range at the design ratios
* -----------------------------------------------------------------------------
sp lin 21 26.5e9 31.5e9
let gain    = db(S_2_1)
let gain265 = gain[0]
let gain28  = gain[6]
let gain315 = gain[20]
set high265 = "$&gain265"
set high28  = "$&gain28"
set high315 = "$&gain315"
destroy

* -----------------------------------------------------------------------------
* Low range, switched units
* -----------------------------------------------------------------------------
* Taken ahead of the sweep, because a sweep point whose operating point fails
* leaves no solution for the runs after it.
alter vrange dc = 0
sp lin 21 26.5e9 31.5e9
let gain    = db(S_2_1)
let step265 = $high265 - gain[0]
let step28  = $high28  - gain[6]
let step315 = $high315 - gain[20]
echo "step265_db = $&step265"
echo "step28_db = $&step28"
echo "step315_db = $&step315"
destroy
alter vrange dc = $range_high

* -----------------------------------------------------------------------------
* Sweep of the two ratios
* -----------------------------------------------------------------------------
echo "ratio2 ratio3 ic2_ma ic3_ma gain28_db step265_db step28_db step315_db" > step_sweep.dat
foreach r2 2 3 4 5 6 7 8
  foreach r3 1.5 1.8 2 2.5 3
    alterparam ratio2 = $r2
    alterparam ratio3 = $r3
    reset
    op
    let ic2 = -1000*i(l.xdut.xtc2.xwire.lbody)
    let ic3 = -1000*i(l.xdut.xtc3.xwire.lbody)
    set ic2 = "$&ic2"
    set ic3 = "$&ic3"
    sp lin 21 26.5e9 31.5e9
    let gain    = db(S_2_1)
    let gain28  = gain[6]
    let step265 = $high265 - gain[0]
    let step28  = $high28  - gain[6]
    let step315 = $high315 - gain[20]
    echo "$r2 $r3 $ic2 $ic3 $&gain28 $&step265 $&step28 $&step315" >> step_sweep.dat
    destroy all
  end
end

.endc

.end
