* =============================================================================
* fixture.sp   Supplies and PTAT references of every bench
* =============================================================================
* The supply comes through lwire and rwire, 100 pH and 0.2 ohm unless a row
* sets them: the greatest supply wiring the pin table allows, so that
* feedback through vcc shows in every figure. It is not the worst case of
* every figure, so the row gain_high_wiring sets less.
* The logic supply vddd has its own source and the same wiring.
* Each reference is PTAT, sourced into its pin with 1 Mohm and 0.1 pF beside it.
* iref3 is 2.0 mA rather than 1.9 mA because the 0.47 ohm loss of the 40 pH
* Le3 also drops at DC, and Q3 would lose 5 % of its current.
* The range-step sweep divides iref2 and iref3 by ratio2 and ratio3, which is
* what the switched reference units do in the low range.

.param iref1_27 = 1.25m
.param iref2_27 = 0.475m
.param iref3_27 = 2.0m
.param irefd_27 = 10u
.param ratio2   = 1
.param ratio3   = 1
.param lwire    = 100p
.param rwire    = 0.2

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------
Vsupply   vsupply  0        {vdd}
Lsupply   vsupply  vwire    {lwire}
Rsupply   vwire    vcc      {rwire}
Vlogic    vlogic   0        {vddd}
Llogic    vlogic   vdwire   {lwire}
Rlogic    vdwire   vddd     {rwire}

* -----------------------------------------------------------------------------
* References
* -----------------------------------------------------------------------------
Biref1    0        iref1    I = {iref1_27}*(temper+273.15)/300.15
Rleak1    iref1    0        1meg
Cleak1    iref1    0        0.1p
Biref2    0        iref2    I = {iref2_27/ratio2}*(temper+273.15)/300.15
Rleak2    iref2    0        1meg
Cleak2    iref2    0        0.1p
Biref3    0        iref3    I = {iref3_27/ratio3}*(temper+273.15)/300.15
Rleak3    iref3    0        1meg
Cleak3    iref3    0        0.1p
Birefd    0        irefd    I = {irefd_27}*(temper+273.15)/300.15
Rleakd    irefd    0        1meg
Cleakd    irefd    0        0.1p

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------
xdut      in  out  vcc  vddd  0  iref1  iref2  iref3  irefd  range_sel  sel_high  strong  ka_driver
