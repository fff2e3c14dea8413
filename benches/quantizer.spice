quantizer: thresholds and decision time of csd_quantizer at the loop's common mode

* ----------------------------------------------------------------------------
* quantizer.spice  quantizer thresholds on a slow ramp of A
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/benches/csd_phases.inc
.include $ROOT/design/csd_quantizer.spice

* At the default reltol this ramp gave decisions that were wrong up to about
* 1 V past a threshold, so it runs at 1e-4.
.options reltol=1e-4

* ============================================================================
* Ramp of A
* ============================================================================

* A is held at -1.125 V for two cycles, so the latches start from a decision,
* and then rises to +1.125 V. It moves 5 mV a cycle from 40 mV inside each
* ideal threshold to 110 mV outside it, where a low input common mode moves
* the thresholds, and about 25 mV a cycle between, 285 cycles in all.
.param tstop = {285*tclk + 0.1u}
.csparam tstop = {tstop}
.csparam trise = {2*tclk}
.csparam vhalf = {vdd/2}

vramp ramp 0 pwl(
+ 0 -1.125  {2*tclk} -1.125  {8*tclk} -0.985  {38*tclk} -0.835
+ {42*tclk} -0.735  {72*tclk} -0.585  {76*tclk} -0.485  {106*tclk} -0.335
+ {110*tclk} -0.235  {140*tclk} -0.085  {147*tclk} +0.085  {177*tclk} +0.235
+ {181*tclk} +0.335  {211*tclk} +0.485  {215*tclk} +0.585  {245*tclk} +0.735
+ {249*tclk} +0.835  {279*tclk} +0.985  {285*tclk} +1.125
+ )

* The thresholds move outward by about 2 mV per mV as the common mode of A
* falls below Vcm. The ramp is taken 20 mV below, the edge of the output
* common-mode budget at the comparators' decision, which the OTA2 CMFB with
* two refresh sets keeps; the first OTA2 sat 22 to 41 mV below there.
.param cm_drop = 0.020
bap ap_src 0 v = 0.9 - {cm_drop} + v(ramp)/2
ban an_src 0 v = 0.9 - {cm_drop} - v(ramp)/2

* 150 kOhm per side stands for the closed-loop output resistance of OTA2 in
* its summing phase, 1/(beta gm), from its 0.88 MHz crossover at tt into an
* estimated 1.2 pF
rap ap_src ap 150k
ran an_src an 150k

* ============================================================================
* Phase-1 load of A
* ============================================================================

* In phase 1 each output of OTA2 drives its 400 fF integrating array in
* series with the 1.6 pF of arrays that the phase-1 switches put on the
* summing node, about 320 fF. A unit switch on phi1 carries that load here,
* so that it opens, and injects its charge into A, on the same phi1 edge
* that clocks the comparators.
xphi1b phi1 phi1b vdd 0 csd_inv

xsw_ap ap load_ap phi1 phi1b vdd 0 csd_tgate
xsw_an an load_an phi1 phi1b vdd 0 csd_tgate
cload_ap load_ap vcm 320f
cload_an load_an vcm 320f

* ============================================================================
* Quantizer, loaded by the logic's inputs
* ============================================================================

xquant ap an vrefp vrefm phi1 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 csd_quantizer

xload0 t0 tb0 vdd 0 csd_inv
xload1 t1 tb1 vdd 0 csd_inv
xload2 t2 tb2 vdd 0 csd_inv
xload3 t3 tb3 vdd 0 csd_inv
xload4 t4 tb4 vdd 0 csd_inv
xload5 t5 tb5 vdd 0 csd_inv
xload6 t6 tb6 vdd 0 csd_inv
xload7 t7 tb7 vdd 0 csd_inv

.control
save ap an phi1 vrefp vrefm vcm t0 t1 t2 t3 t4 t5 t6 t7
tran 1n $&tstop 0 20n

* ============================================================================
* Thresholds
* ============================================================================

* Each output rises after the first decision above its threshold, which
* lies between A at that decision and A at the one before. The midpoint is
* taken, within half a ramp step.
let adiff = v(ap) - v(an)
let reference = v(vrefp) - v(vrefm)
let a_cm = (v(ap) + v(an))/2 - v(vcm)
meas tran span avg reference from=$&trise to=$&tstop
meas tran cm_avg avg a_cm from=$&trise to=$&tstop
set span = $&span
set vhalf = $&vhalf
set errors = 0
set slowest = 0
set band = 0
foreach j 0 1 2 3 4 5 6 7
  meas tran first_rise when v(t{$j})=$vhalf rise=1 td=$&trise
  meas tran last_rise when v(t{$j})=$vhalf rise=last
  let count = floor(first_rise/tclk) + 1
  let count_before = count - 1
  meas tran phi1_fall when v(phi1)=$vhalf fall=$&count
  meas tran phi1_fall_before when v(phi1)=$vhalf fall=$&count_before
  let sample = phi1_fall - 10n
  let sample_before = phi1_fall_before - 10n
  meas tran decided find adiff at=$&sample
  meas tran decided_before find adiff at=$&sample_before
  let threshold = (decided + decided_before)/2
  let ideal = (-0.875 + 0.25*$j)*$span
  let error_mv = 1e3*abs(threshold - ideal)
  let time_ns = 1e9*(first_rise - phi1_fall)
  let count_last = floor(last_rise/tclk) + 1
  meas tran phi1_fall_last when v(phi1)=$vhalf fall=$&count_last
  let sample_last = phi1_fall_last - 10n
  meas tran decided_last find adiff at=$&sample_last
  let band_mv = 1e3*(decided_last - decided)
  echo "threshold_{$j}_v = $&threshold"
  if error_mv > $errors
    set errors = $&error_mv
  end
  if time_ns > $slowest
    set slowest = $&time_ns
  end
  if band_mv > $band
    set band = $&band_mv
  end
end

* ============================================================================
* Figures
* ============================================================================

* decision_band_mv is the widest span of A over which one comparator's
* decisions were not yet settled to one side, zero on a clean ramp
let common_mode_mv = 1e3*cm_avg
echo "threshold_error_mv = $errors"
echo "common_mode_mv = $&common_mode_mv"
echo "decision_time_ns = $slowest"
echo "decision_band_mv = $band"

.endc

.end
