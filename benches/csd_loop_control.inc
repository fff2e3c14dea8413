* ----------------------------------------------------------------------------
* csd_loop_control.inc  frozen-phase loop gain of one integrator
* ----------------------------------------------------------------------------
* The including deck sets vgp, vgn, outp, outn, cmc, transfer,
* transfer_name, cmfb_cycle and points before this block, and the
* parameter ac_sweeps.

* ============================================================================
* CMFB control voltage from a clocked transient
* ============================================================================
op
let vsupply = v(vdd_src)
set supply = $&vsupply
let vstart = 3*v(vbn) - 2*v(vcm)
alter vcmfb dc = vstart

* The DC paths run at 1 MOhm in the transient, which holds the differential
* output near its target. At 1 GOhm a mismatch sample drifts to a rail
* within a few cycles of release, and the common mode read there is wrong.
alter @rpathp[resistance] = 1meg
alter @rpathn[resistance] = 1meg
save v($cmc) v($outp) v($outn)
let tstop = ($cmfb_cycle + 2)*tclk + 0.1u
let twindow = $cmfb_cycle*tclk
let tend = ($cmfb_cycle + 2)*tclk
set twindow = $&twindow
set tend = $&tend
* A 30 ns step, the modulator's, gave the same figures as 10 ns in int2_loop
* at tt in about two thirds of the transient's time.
tran 30n $&tstop 0 30n
meas tran vc avg v($cmc) from=$twindow to=$tend
let out_cm = (v($outp) + v($outn))/2
meas tran vo avg out_cm from=$twindow to=$tend
let out_diff = v($outp) - v($outn)
meas tran drift_v find out_diff at=$tend
let vset = 3*vc - 2*vo
alter vcmfb dc = vset
alter @rpathp[resistance] = 1g
alter @rpathn[resistance] = 1g
delete all

* ============================================================================
* Frozen phases
* ============================================================================
set op_error = 0
set pm_low = 1000
set cm_pm_low = 1000
set gain_balance = 1000
set gain_swing = 1000
set crossings = 1

* point 0 is balance, +1 and -1 put A at +1.125 and -1.125 V
foreach point $points
  let shift = 0.5625*$point
  let shift_n = -shift
  alter vswingp dc = shift
  alter vswingn dc = shift_n

  foreach phase 1 2
    if $phase = 1
      alter vphi1  dc = $supply
      alter vphi1d dc = $supply
      alter vphi2  dc = 0
      alter vphi2d dc = 0
    else
      alter vphi1  dc = 0
      alter vphi1d dc = 0
      alter vphi2  dc = $supply
      alter vphi2d dc = $supply
    end
    if $phase = $transfer
      set name = $transfer_name
    else
      set name = hold
    end
    if $point > 0
      set name = {$name}_high
    end
    if $point < 0
      set name = {$name}_low
    end

    * operating point against its target
    op
    let target_p = v(vcm) + 0.5625*$point
    let target_n = v(vcm) - 0.5625*$point
    let errors = vector(4)
    let errors[0] = abs(v($vgp) - v(vcmi))
    let errors[1] = abs(v($vgn) - v(vcmi))
    let errors[2] = abs(v($outp) - target_p)
    let errors[3] = abs(v($outn) - target_n)
    let error_mv = 1e3*vecmax(errors)
    let errors_mv = 1e3*errors
    echo "operating point of the $name phase, vgp vgn outp outn in mV: $&errors_mv"
    let path_pa = 1e3*(v(pathp) - v($vgp))
    echo "current of the DC path into vgp in pA: $&path_pa"
    echo "op_error_{$name}_mv = $&error_mv"
    if error_mv > $op_error
      set op_error = $&error_mv
    end

    * The mismatch rows judge the operating point alone, so their runs set
    * ac_sweeps to 0 and leave out the sweeps.
    if ac_sweeps > 0
      * differential, voltage then current injection
      alter @vinjp[acmag] = 0.5
      alter @vinjn[acmag] = -0.5
      ac dec 20 1 1g
      let dm_va = v($outp) - v($outn)
      let dm_vb = v(fbp) - v(fbn)
      let gain = dm_va/(v($vgn) - v($vgp))
      let gain_db = db(gain[0])
      echo "dc_gain_{$name}_db = $&gain_db"
      if $point = 0
        if gain_db < $gain_balance
          set gain_balance = $&gain_db
        end
      else
        if gain_db < $gain_swing
          set gain_swing = $&gain_db
        end
      end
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
      let cm_va = v($outp) + v($outn)
      let cm_vb = v(fbp) + v(fbn)
      set cm_voltage = $curplot
      alter @vinjp[acmag] = 0
      alter @vinjn[acmag] = 0
      alter @iinjp[acmag] = 0.5
      alter @iinjn[acmag] = 0.5
      ac dec 20 1 1g
      let cm_ib = -(i(vinjp) + i(vinjn))
      alter @iinjp[acmag] = 0
      alter @iinjn[acmag] = 0

      * double-injection loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
      let tv = -{$dm_voltage}.dm_va/{$dm_voltage}.dm_vb
      let ti = (1 - {$dm_current}.dm_ib)/{$dm_current}.dm_ib
      let dm_t = (tv*ti - 1)/(tv + ti + 2)
      let tv = -{$cm_voltage}.cm_va/{$cm_voltage}.cm_vb
      let ti = (1 - cm_ib)/cm_ib
      let cm_t = (tv*ti - 1)/(tv + ti + 2)

      * margins at the last unity crossing
      * cph unwraps from 1 Hz and can end a full turn high (a 447 degree margin
      * at tt), which hid that phase from the lowest margin, so each margin is
      * taken into -180 to 180 degrees
      let dm_mag = mag(dm_t)
      let dm_phase = 180/pi*cph(dm_t)
      let cm_mag = mag(cm_t)
      let cm_phase = 180/pi*cph(cm_t)

      * loop gain of the transfer phase at balance, for the datasheet
      if $point = 0
        if $phase = $transfer
          let magnitude_db = db(dm_t)
          let phase_deg = dm_phase
          set wr_singlescale
          set wr_vecnames
          wrdata loop_gain.txt magnitude_db phase_deg
        end
      end

      if vecmax(dm_mag) < 1 or dm_mag[length(dm_mag) - 1] > 1
        echo "differential loop gain of the $name phase has no unity crossing"
        set crossings = 0
      else
        meas ac dm_ugf when dm_mag=1 fall=last
        meas ac dm_crossing find dm_phase at=dm_ugf
        let dm_pm = 180 + dm_crossing
        let dm_pm = dm_pm - 360*floor((dm_pm + 180)/360)
        let dm_ugf_mhz = dm_ugf/1e6
        echo "dm_pm_{$name}_deg = $&dm_pm"
        echo "dm_ugf_{$name}_mhz = $&dm_ugf_mhz"
        if dm_pm < $pm_low
          set pm_low = $&dm_pm
        end
      end
      if vecmax(cm_mag) < 1 or cm_mag[length(cm_mag) - 1] > 1
        echo "common-mode loop gain of the $name phase has no unity crossing"
        set crossings = 0
      else
        meas ac cm_ugf when cm_mag=1 fall=last
        meas ac cm_crossing find cm_phase at=cm_ugf
        let cm_pm = 180 + cm_crossing
        let cm_pm = cm_pm - 360*floor((cm_pm + 180)/360)
        let cm_ugf_mhz = cm_ugf/1e6
        echo "cm_pm_{$name}_deg = $&cm_pm"
        echo "cm_ugf_{$name}_mhz = $&cm_ugf_mhz"
        if cm_pm < $cm_pm_low
          set cm_pm_low = $&cm_pm
        end
      end
      destroy $dm_voltage $dm_current $cm_voltage
    end
  end
end

* ============================================================================
* Figures
* ============================================================================
* A phase without a unity crossing leaves both margins unprinted, so their
* rows fail rather than report the other phases alone.
echo "op_error_mv = $op_error"
if ac_sweeps > 0
  echo "dc_gain_db = $gain_balance"
  if $gain_swing < 1000
    echo "swing_gain_db = $gain_swing"
  end
  if $crossings = 1
    echo "pm_deg = $pm_low"
    echo "cm_pm_deg = $cm_pm_low"
  end
end
