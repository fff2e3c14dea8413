int1_loop: first integrator loop gain in both frozen phases

* ----------------------------------------------------------------------------
* int1_loop.spice  first integrator loop gain, frozen phases
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/design/csd_int1.spice
.include $ROOT/design/csd_int2.spice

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

* second integrator held in reset, so its x1 array is the only load it adds
vrst2   rst2_src  0 dc {vdd}
rrst2   rst2_src  rst2  200

* mid-scale code, par low
vselhi  selhi 0 dc {vdd}
vsello  sello 0 dc 0

* ============================================================================
* First integrator, opened at the OTA output
* ============================================================================
xint1   vcm vcm x1p x1n fbp fbn
+       selhi selhi selhi selhi sello sello sello sello
+       vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d rst vdd 0 csd_int1

* loop break, voltage and current injection
vinjp   fbp x1p dc 0 ac 0
vinjn   fbn x1n dc 0 ac 0
iinjp   0   x1p dc 0 ac 0
iinjn   0   x1n dc 0 ac 0

* second integrator as the x1 load
xint2   x1p x1n vcm vcm ap an ap an
+       selhi selhi selhi selhi sello sello sello sello
+       selhi selhi selhi selhi sello sello sello sello sello
+       vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d rst2 vdd 0 csd_int2

* ============================================================================
* Bias paths of the frozen phase
* ============================================================================
* Each path has its corner at a few kHz or below, more than two decades under
* the loop's unity gain, so it does not move the margin.
rvgp    xint1.sump vcmi 1g noisy=0
rvgn    xint1.sumn vcmi 1g noisy=0

* The CMFB node gets 1 GOhm from each sense input and from a source set from
* the clocked transient, vcmfb = 3 vc - 2 vo, which puts the output common
* mode at the transient's own level vo. They sit on the feedback side of the
* break, so every path of the loop crosses it.
vcmfb   cmfb_src 0 dc 0.7
rcmfb   cmfb_src xint1.xota.cmc 1g noisy=0
rsenp   fbp xint1.xota.cmc 1g noisy=0
rsenn   fbn xint1.xota.cmc 1g noisy=0

* the second OTA is only a load here, so its CMFB node is simply tied to vbn
rcmc2   vbn xint2.xota.cmc 1g noisy=0

.control

* ============================================================================
* CMFB control voltage from a clocked transient
* ============================================================================
op
let vsupply = v(vdd_src)
set supply = $&vsupply
let vstart = 3*v(vbn) - 2*v(vcm)
alter vcmfb dc = vstart
tran 10n 78.2u
meas tran vc avg v(xint1.xota.cmc) from=70.3125u to=78.125u
meas tran vo avg v(x1p) from=70.3125u to=78.125u
let vset = 3*vc - 2*vo
alter vcmfb dc = vset

* ============================================================================
* Frozen phases
* ============================================================================
* phase 2 (transfer) first, then phase 1 (hold)
foreach k 0 1
  if $k = 0
    alter vphi1  dc = 0
    alter vphi1d dc = 0
    alter vphi2  dc = $supply
    alter vphi2d dc = $supply
    set phase = transfer
  else
    alter vphi1  dc = $supply
    alter vphi1d dc = $supply
    alter vphi2  dc = 0
    alter vphi2d dc = 0
    set phase = hold
  end

  * operating point
  op
  let vin_cm = (v(xint1.sump) + v(xint1.sumn))/2
  let error_inp = abs(v(xint1.sumn) - v(vcmi))
  let error_inn = abs(v(xint1.sump) - v(vcmi))
  let error_outp = abs(v(x1p) - v(vcm))
  let error_outn = abs(v(x1n) - v(vcm))
  echo "$phase phase operating point"
  print v(xint1.sumn) v(xint1.sump) v(vcmi) v(x1p) v(x1n) v(vcm) v(xint1.xota.cmc)
  if $k = 0
    let tail_source_vds = v(vdd) - v(xint1.xota.tailc)
    let tail_cascode_vds = v(xint1.xota.tailc) - v(xint1.xota.tail)
    let input_cm = vin_cm
    print tail_source_vds tail_cascode_vds input_cm
  end
  if error_inp > 0.02 or error_inn > 0.02
    echo "Error: OTA1 input more than 20 mV from vcmi in the $phase phase"
  end
  if error_outp > 0.02 or error_outn > 0.02
    echo "Error: OTA1 output more than 20 mV from vcm in the $phase phase"
  end

  * differential, voltage then current injection
  alter @vinjp[acmag] = 0.5
  alter @vinjn[acmag] = -0.5
  ac dec 20 1 1g
  let dm_va = v(x1p) - v(x1n)
  let dm_vb = v(fbp) - v(fbn)
  let gain = dm_va/(v(xint1.sumn) - v(xint1.sump))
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
  let cm_va = v(x1p) + v(x1n)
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
