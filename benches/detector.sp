* ka_driver power detector alone: offset, no-input margin and hysteresis
* =============================================================================
* detector.sp   Thresholds of the power detector from DC runs
* =============================================================================
* The detector hangs on m1 through m1's own impedance at 28 GHz in the high
* range (124 ohm), sel_high comes through the kit's buffer on vddd as at the
* top level, and strong drives a buffer input.
*
* A 28 GHz tone raises the rectifier's emitter as a smaller emitter current
* would. Each threshold is therefore found in a DC sweep of a current
* injected at the emitter node ned, which takes that much of the sink's
* current off the rectifier. The rise of vdet at the trip is the threshold
* in force, and the curve below turns it into the 28 GHz level at m1.
*
* ngspice names the inner node of xdet as xdet.ned after flattening, so the
* injection source below connects to it by that name.
.include ip/ka_driver_detector.sp

.param irefd_27  = 10u
.param m1_source = 124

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
Bthermal  vt       0        V = 8.617333e-5*(temper+273.15)

* -----------------------------------------------------------------------------
* Detector, its source and its logic boundary
* -----------------------------------------------------------------------------
Vm1       m1drive  0        {vdd}
Rm1       m1drive  m1       {m1_source}
Vsel      seldrive 0        {vddd}
xbsel     sel_det  seldrive vddd  0  sg13g2_buf_1
xdet      m1  sel_det  strong  irefd  vcc  0  ka_driver_detector
xbstrong  logic_in strong   vddd  0  sg13g2_buf_1
Cw_sel    sel_det  0        20f
Cw_strong strong   0        20f
Iinject   0        xdet.ned dc 0

.control
set num_threads=1
option numdgt=7

* -----------------------------------------------------------------------------
* 28 GHz curve of the nominal block at tt
* -----------------------------------------------------------------------------
* Rise of vdet (mV) against the peak amplitude at m1 (mV), both states
* sorted by level, from doc/detector_curve.csv (make detector-sweep).
compose curve_mv  values 10.39 10.96 11.55 12.18 12.83 13.52 14.24 15.00 15.80 16.64 17.53 18.47 19.46 20.35 21.33 22.41 23.54 24.72 25.95 27.23 28.57 29.96 31.41 32.91 34.48 53.63 55.98 58.40 60.91 63.52 66.21 69.02 72.05 74.96 77.90 81.10 84.41 87.83 91.36 95.00 98.77 102.66
compose curve_m1  values 44.75 46.06 47.40 48.78 50.21 51.67 53.18 54.73 56.33 57.97 59.66 61.40 63.19 65.03 66.93 68.88 70.89 72.96 75.09 77.28 79.53 81.85 84.23 86.69 89.22 118.91 122.38 125.95 129.62 133.40 137.29 141.30 145.42 149.66 154.02 158.51 163.14 167.90 172.80 177.84 183.03 188.36
let curve_dbv = 20*log10(curve_m1/1000)

* Density ratio of the lower threshold (ip/ka_driver_detector.sp, 128/64) and
* the shift of the level at m1 between ranges (loading bench, level_shift_db).
let n_low = 128/64
let level_shift = 1.3

* -----------------------------------------------------------------------------
* No input
* -----------------------------------------------------------------------------
* The rectifier's sink is four times irefd. The injection runs 20 % past
* it, because mismatch moves that ratio by a few percent and the rectifier
* must be driven off before the sweep ends.
op
let vt_mv = 1000*v(vt)
set vt_mv = "$&vt_mv"
let istep = 4*@birefd[i]/2000
let imax = 2400*istep
set istep = "$&istep"
set imax = "$&imax"
let vdet_mv = 1000*v(xdet.vdet)
let vrep_high_mv = 1000*v(xdet.vrep)
let supply_high_ma = -1000*i(vsupply)
set supply_high_ma = "$&supply_high_ma"
echo "strong_idle_high = $&v(strong)"
echo "vdet_mv = $&vdet_mv"
echo "vrep_high_mv = $&vrep_high_mv"
destroy

* -----------------------------------------------------------------------------
* Upper threshold, sel_high = 1
* -----------------------------------------------------------------------------
dc iinject 0 $imax $istep
let rise_mv = 1000*(v(xdet.vdet) - v(xdet.vdet)[0])
meas dc upper_trip find rise_mv when v(strong)=0.6 rise=1
set upper_mv = "$&upper_trip"
destroy

* -----------------------------------------------------------------------------
* Lower threshold, sel_high = 0
* -----------------------------------------------------------------------------
alter vsel dc = 0
op
let vrep_low_mv = 1000*v(xdet.vrep)
let supply_low_ma = -1000*i(vsupply)
set supply_low_ma = "$&supply_low_ma"
echo "strong_idle_low = $&v(strong)"
echo "vrep_low_mv = $&vrep_low_mv"
destroy
dc iinject 0 $imax $istep
let rise_mv = 1000*(v(xdet.vdet) - v(xdet.vdet)[0])
meas dc lower_trip find rise_mv when v(strong)=0.6 rise=1
set lower_mv = "$&lower_trip"
destroy

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------
* The offset is the whole offset referred to vdet: the design threshold
* VT ln(n_low) less the one found, so a positive offset brings the lower
* threshold toward zero.
let upper_mv = $upper_mv
let lower_mv = $lower_mv
let offset_mv = $vt_mv*ln(n_low) - lower_mv
let no_input_margin_mv = lower_mv

* levels at m1, interpolated in the curve; a trip beyond an end of the
* table takes that end's level
let last = length(curve_mv) - 1
let level_up = curve_dbv[last]
let level_down = curve_dbv[0]
let k = 0
while k < last
  let lo = curve_mv[k]
  let hi = curve_mv[k+1]
  if upper_mv >= lo & upper_mv < hi
    let level_up = curve_dbv[k] + (upper_mv - lo)/(hi - lo)*(curve_dbv[k+1] - curve_dbv[k])
  end
  if lower_mv >= lo & lower_mv < hi
    let level_down = curve_dbv[k] + (lower_mv - lo)/(hi - lo)*(curve_dbv[k+1] - curve_dbv[k])
  end
  let k = k + 1
end
if upper_mv < curve_mv[0]
  let level_up = curve_dbv[0]
end
if lower_mv >= curve_mv[last]
  let level_down = curve_dbv[last]
end
let hysteresis_db = level_up - level_down - level_shift
let supply_ma = $supply_high_ma
if $supply_low_ma > $supply_high_ma
  let supply_ma = $supply_low_ma
end

echo "upper_mv = $&upper_mv"
echo "lower_mv = $&lower_mv"
echo "offset_mv = $&offset_mv"
echo "no_input_margin_mv = $&no_input_margin_mv"
echo "upper_level_dbv = $&level_up"
echo "lower_level_dbv = $&level_down"
echo "hysteresis_db = $&hysteresis_db"
echo "supply_high_ma = $supply_high_ma"
echo "supply_low_ma = $supply_low_ma"
echo "supply_ma = $&supply_ma"
.endc

.end
