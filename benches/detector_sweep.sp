* ka_driver power detector alone, stepped 28 GHz tone over both thresholds
* =============================================================================
* detector_sweep.sp   Stepped 28 GHz tone over both thresholds of the detector
* =============================================================================
* The detector hangs on m1 through 124 ohm as in benches/detector.sp. The
* tone rises in 0.25 dB steps of 4 ns (112 cycles, so every step starts at a
* zero crossing), from -18.5 dBV at m1 over the upper threshold with sel_high
* at 1 (17 steps) and from -27 dBV over the lower one with sel_high at 0
* (25 steps). Each step adds a row to detector_sweep.dat:
* the peak amplitude at m1, the rise of vdet over its idle level, the
* comparator output at the end of the step and the 28 GHz ripple on
* vdet - vrep (half its peak-to-peak value). vcc ripples with the
* rectifier's current through the supply wiring, and both inputs follow it.
.include ip/ka_driver_detector.sp

.param irefd_27   = 10u
.param m1_source  = 124
.param dwell      = 4n
.param step_db    = 0.25
.param start_high = 0.1218
.param start_low  = 0.0458

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
Vsupply   vsupply  0        {vdd}
Lsupply   vsupply  vwire    100p
Rsupply   vwire    vcc      0.2
Vlogic    vddd     0        {vddd}
Birefd    0        irefd    I = {irefd_27}*(temper+273.15)/300.15
Rleakd    irefd    0        1meg
Cleakd    irefd    0        0.1p

* -----------------------------------------------------------------------------
* Detector, its source and its logic boundary
* -----------------------------------------------------------------------------
Bm1       m1drive  0        V = {vdd} + (v(seldrive) > 0.6 ? {start_high} : {start_low})
+                               * pow(10, {step_db}/20*floor(time/{dwell}))*sin(2*3.141592654*28e9*time)
Rm1       m1drive  m1       {m1_source}
Vsel      seldrive 0        {vddd}
xbsel     sel_det  seldrive vddd  0  sg13g2_buf_1
xdet      m1  sel_det  strong  irefd  vcc  0  ka_driver_detector
xbstrong  logic_in strong   vddd  0  sg13g2_buf_1
Cw_sel    sel_det  0        20f
Cw_strong strong   0        20f

.control
set num_threads=1
option numdgt=7
let dwell = 4e-9
echo "state step m1_mv rise_mv strong_v ripple_mv" > detector_sweep.dat

* -----------------------------------------------------------------------------
* Upper threshold, then lower threshold
* -----------------------------------------------------------------------------
foreach state 1 0
  let steps = 17
  if $state = 0
    alter vsel dc = 0
    let steps = 25
  end
  let stop = steps*dwell
  set stop = "$&stop"
  op
  let idle = v(xdet.vdet)
  set idle = "$&idle"
  destroy
  tran 1p $stop 0 1p
  let difference = v(xdet.vdet) - v(xdet.vrep)
  let k = 0
  while k < steps
    let t_settled = (k + 0.5)*dwell
    let t_ripple = (k + 0.75)*dwell
    let t_late = (k + 0.95)*dwell
    let t_end = (k + 1)*dwell
    meas tran m1_pp pp v(m1) from=$&t_settled to=$&t_end
    meas tran vdet_avg avg v(xdet.vdet) from=$&t_settled to=$&t_end
    meas tran ripple_pp pp difference from=$&t_ripple to=$&t_end
    meas tran strong_avg avg v(strong) from=$&t_late to=$&t_end
    let m1_mv = 500*m1_pp
    let rise_mv = 1000*(vdet_avg - $idle)
    let ripple_mv = 500*ripple_pp
    echo "$state $&k $&m1_mv $&rise_mv $&strong_avg $&ripple_mv" >> detector_sweep.dat
    let k = k + 1
  end
  destroy
end
.endc

.end
