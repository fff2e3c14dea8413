int2_loop: second integrator loop gain in both frozen phases

* ----------------------------------------------------------------------------
* int2_loop.spice  second integrator loop gain, frozen phases
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/design/csd_int1.spice
.include $ROOT/design/csd_int2.spice
.include $ROOT/design/csd_quantizer.spice

xbias   iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias

* ============================================================================
* Phases and selects
* ============================================================================
* The DC values freeze a phase for .op and .ac and are set in the control
* section. The pulses and the reset clock the circuit in the transient that
* finds the CMFB control voltage.
.param tclk = 3.90625u
vphi1   phi1_src  0 dc 0 pulse(0 {vdd} 0      2n 2n 1.898u {tclk})
rphi1   phi1_src  phi1  200
vphi1d  phi1d_src 0 dc 0 pulse(0 {vdd} 0      2n 2n 1.906u {tclk})
rphi1d  phi1d_src phi1d 200
vphi2   phi2_src  0 dc 0 pulse(0 {vdd} 1.953u 2n 2n 1.898u {tclk})
rphi2   phi2_src  phi2  200
vphi2d  phi2d_src 0 dc 0 pulse(0 {vdd} 1.953u 2n 2n 1.906u {tclk})
rphi2d  phi2d_src phi2d 200

* reset for the first four cycles of the transient, as after power-up
vrst    rst_src   0 dc 0 pwl(0 {vdd} {4*tclk-20n} {vdd} {4*tclk-18n} 0)
rrst    rst_src   rst   200

* first integrator held in reset, its outputs on vcm through its own switches
vrst1   rst1_src  0 dc {vdd}
rrst1   rst1_src  rst1  200

* reset values of the logic: sel0 and sel1 at mid-scale, par low
vselhi  selhi 0 dc {vdd}
vsello  sello 0 dc 0

* ============================================================================
* Second integrator, opened at the OTA output
* ============================================================================
xint2   x1p x1n vcm vcm ap an fbp fbn
+       selhi selhi selhi selhi sello sello sello sello
+       selhi selhi selhi selhi sello sello sello sello sello
+       vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d rst vdd 0 csd_int2

* loop break, voltage and current injection
vinjp   fbp ap dc 0 ac 0
vinjn   fbn an dc 0 ac 0
iinjp   0   ap dc 0 ac 0
iinjn   0   an dc 0 ac 0

* quantizer as the load on A
xquant  ap an vrefp vrefm phi1 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 csd_quantizer

* first integrator driving x1
xint1   vcm vcm x1p x1n x1p x1n
+       selhi selhi selhi selhi sello sello sello sello
+       vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d rst1 vdd 0 csd_int1

* ============================================================================
* Bias paths of the frozen phase
* ============================================================================
* Each path has its corner at a few kHz or below, more than two decades under
* the loop's unity gain, so it does not move the margin.
rvgp    xint2.sump vcmi 1g noisy=0
rvgn    xint2.sumn vcmi 1g noisy=0

* The CMFB node gets 1 GOhm from each sense input and from a source set from
* the clocked transient, vcmfb = 3 vc - 2 vo, which puts the output common
* mode at the transient's own level vo. They sit on the feedback side of the
* break, so every path of the loop crosses it.
vcmfb   cmfb_src 0 dc 0.7
rcmfb   cmfb_src xint2.xota.cmc 1g noisy=0
rsenp   fbp xint2.xota.cmc 1g noisy=0
rsenn   fbn xint2.xota.cmc 1g noisy=0

* the first OTA only drives x1 here, so its CMFB node is simply tied to vbn
rcmc1   vbn xint1.xota.cmc 1g noisy=0

.control

* ============================================================================
* CMFB control voltage from a clocked transient
* ============================================================================
op
let vsupply = v(vdd_src)
set supply = $&vsupply
let vstart = 3*v(vbn) - 2*v(vcm)
alter vcmfb dc = vstart

* With the code frozen, the z^-1 and -z^-2 paths make a double integrator,
* so a small differential error ramps up and rails A after about 20 cycles.
* The window is therefore taken at cycles 10 and 11, after the CMFB has
* settled, and A is averaged over both sides.
tran 10n 46.9u
meas tran vc avg v(xint2.xota.cmc) from=39.0625u to=46.875u
let a_cm = (v(ap) + v(an))/2
meas tran vo avg a_cm from=39.0625u to=46.875u
let a_diff = v(ap) - v(an)
meas tran va_diff find a_diff at=46.875u
let vset = 3*vc - 2*vo
alter vcmfb dc = vset

* ============================================================================
* Frozen phases
* ============================================================================
* phase 1 (summing) first, then phase 2 (hold)
foreach k 0 1
  if $k = 0
    alter vphi1  dc = $supply
    alter vphi1d dc = $supply
    alter vphi2  dc = 0
    alter vphi2d dc = 0
    set phase = summing
  else
    alter vphi1  dc = 0
    alter vphi1d dc = 0
    alter vphi2  dc = $supply
    alter vphi2d dc = $supply
    set phase = hold
  end

  * operating point
  op
  let vin_cm = (v(xint2.sump) + v(xint2.sumn))/2
  let error_inp = abs(v(xint2.sumn) - v(vcmi))
  let error_inn = abs(v(xint2.sump) - v(vcmi))
  let error_outp = abs(v(ap) - v(vcm))
  let error_outn = abs(v(an) - v(vcm))
  echo "$phase phase operating point"
  print v(xint2.sumn) v(xint2.sump) v(vcmi) v(ap) v(an) v(vcm) v(xint2.xota.cmc)
  print v(t0) v(t3) v(t4) v(t7)
  if error_inp > 0.02 or error_inn > 0.02
    echo "Error: OTA2 input more than 20 mV from vcmi in the $phase phase"
  end
  if error_outp > 0.02 or error_outn > 0.02
    echo "Error: OTA2 output more than 20 mV from vcm in the $phase phase"
  end

  * differential, voltage then current injection
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = -0.5
  ac dec 20 1 1g
  let dm_va = v(ap) - v(an)
  let dm_vb = v(fbp) - v(fbn)
  let gain = dm_va/(v(xint2.sumn) - v(xint2.sump))
  let gain_db = db(gain[0])
  set gain$k = $&gain_db
  set dm_voltage = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = -0.5
  ac dec 20 1 1g
  let dm_ib = i(vinjn) - i(vinjp)
  set dm_current = $curplot

  * common mode, voltage then current injection
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = 0.5
  ac dec 20 1 1g
  let cm_va = v(ap) + v(an)
  let cm_vb = v(fbp) + v(fbn)
  set cm_voltage = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 0.5
  alter @iinjn[acmag] = 0.5
  ac dec 20 1 1g
  let cm_ib = -(i(vinjp) + i(vinjn))

  * double-injection loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = -{$dm_voltage}.dm_va/{$dm_voltage}.dm_vb
  let ti = (1 - {$dm_current}.dm_ib)/{$dm_current}.dm_ib
  let dm_t = (tv*ti - 1)/(tv + ti + 2)
  let tv = -{$cm_voltage}.cm_va/{$cm_voltage}.cm_vb
  let ti = (1 - cm_ib)/cm_ib
  let cm_t = (tv*ti - 1)/(tv + ti + 2)
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0

  * margins at the last unity crossing
  let dm_mag = mag(dm_t)
  let dm_phase = 180/pi*cph(dm_t)
  let cm_mag = mag(cm_t)
  let cm_phase = 180/pi*cph(cm_t)
  if vecmax(dm_mag) < 1 or dm_mag[length(dm_mag) - 1] > 1
    echo "Error: differential loop gain has no unity crossing in the $phase phase"
  else
    meas ac dm_ugf when dm_mag=1 fall=last
    meas ac dm_crossing find dm_phase at=dm_ugf
    let dm_pm = 180 + dm_crossing
    let dm_ugf_mhz = dm_ugf/1e6
    echo "dm_pm_{$phase}_deg = $&dm_pm"
    echo "dm_ugf_{$phase}_mhz = $&dm_ugf_mhz"
    set pm$k = $&dm_pm
  end
  if vecmax(cm_mag) < 1 or cm_mag[length(cm_mag) - 1] > 1
    echo "Error: common-mode loop gain has no unity crossing in the $phase phase"
  else
    meas ac cm_ugf when cm_mag=1 fall=last
    meas ac cm_crossing find cm_phase at=cm_ugf
    let cm_pm = 180 + cm_crossing
    let cm_ugf_mhz = cm_ugf/1e6
    echo "cm_pm_{$phase}_deg = $&cm_pm"
    echo "cm_ugf_{$phase}_mhz = $&cm_ugf_mhz"
    set cm_pm$k = $&cm_pm
  end
end

* ============================================================================
* Figures
* ============================================================================
* dc_gain_db is the OTA's own differential gain at 1 Hz, output over input,
* the lower of the two phases
let dc_gain_db = min($gain0, $gain1)
print dc_gain_db
if $?pm0 = 1 and $?pm1 = 1
  let pm_deg = min($pm0, $pm1)
  print pm_deg
end
if $?cm_pm0 = 1 and $?cm_pm1 = 1
  let cm_pm_deg = min($cm_pm0, $cm_pm1)
  print cm_pm_deg
end

.endc

.end
