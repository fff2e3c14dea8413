int2_settle: second integrator step settling into the quantizer load

* ----------------------------------------------------------------------------
* int2_settle.spice  second-integrator settling of a 0.5 V step
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/benches/csd_phases.inc
.include $ROOT/design/csd_int2.spice
.include $ROOT/design/csd_quantizer.spice

* Reset holds for the 16 cycles of csd_phases.inc and is released two cycles
* ahead of the step cycle, whose phase 1 starts at tsum. With par low and the
* selects fixed, A[n] = 2 A[n-1] + x1[n-1] - D, so any charge left by the
* release doubles every cycle: on the first extracted core at tt, -2.8 mV at
* release had grown to -50 mV after five cycles. The 16-cycle reset already
* brings the output common mode to Vcm, so two cycles are enough.
.param tsum  = {(reset_cycles + 2)*tclk}
.param thold = {tsum + 1u}

* ============================================================================
* Devices under test
* ============================================================================

* Each copy runs on the real phases until thold, inside phase 1 of the step
* cycle, and then holds phase 1, so its A settles fully. Until phase 1 would
* have fallen, 1.9 us into the step cycle, a copy is the same circuit with
* the same inputs as one on the real phases, so A at 1.7 us is the step's
* settled value and A 5 us into phase 1 is its final value, both from the
* one copy.
xbias iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias
xint2 x1p x1n vinp vinn ap an ap an
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 par
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc
+ phi1_hold phi1d_hold phi2_hold phi2d_hold rst vdd 0 csd_int2
xquant ap an vrefp vrefm phi1_hold t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 csd_quantizer

* The swing copy takes the same 0.5 V step from A = +0.625 V to the swing
* end A = +1.125 V (ap at 1.4625 V, an at 0.3375 V). One sign is enough: the
* step drives the top of ap and the bottom of an together, and the other
* sign is the mirror image of the same devices.
isw       vdd iref_sw 1u
risw      vdd iref_sw 100meg
xbias_sw  iref_sw vbn_sw vbnc_sw vbp_sw vbpc_sw vcmi_sw vdd 0 csd_bias
xint2_sw  x1p_sw x1n_sw vinp vinn ap_sw an_sw ap_sw an_sw
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 par
+ vrefp vrefm vcm vcmi_sw vbn_sw vbnc_sw vbp_sw vbpc_sw
+ phi1_hold phi1d_hold phi2_hold phi2d_hold rst vdd 0 csd_int2
xquant_sw ap_sw an_sw vrefp vrefm phi1_hold ts0 ts1 ts2 ts3 ts4 ts5 ts6 ts7 vdd 0 csd_quantizer

* ============================================================================
* Held phases
* ============================================================================

* the bench phases until thold, then phase 1 held high and phase 2 low
bphi1_hold  phi1_hold_src  0 v = max(v(phi1_src),  {vdd}*u(time - {thold}))
bphi1d_hold phi1d_hold_src 0 v = max(v(phi1d_src), {vdd}*u(time - {thold}))
bphi2_hold  phi2_hold_src  0 v = v(phi2_src)*(1 - u(time - {thold}))
bphi2d_hold phi2d_hold_src 0 v = v(phi2d_src)*(1 - u(time - {thold}))
rphi1_hold  phi1_hold_src  phi1_hold  200
rphi1d_hold phi1d_hold_src phi1d_hold 200
rphi2_hold  phi2_hold_src  phi2_hold  200
rphi2d_hold phi2d_hold_src phi2d_hold 200

* ============================================================================
* Stimulus
* ============================================================================

* x1 steps to +0.5 V during the phase 1 before the step cycle, so the x1
* array samples it on phase 2 and lifts A by 0.5 V on the next phase 1.
* Every other branch moves no charge, with X = 0, D(sel0) = D(sel1) = 0 and
* A = 0 until the step.
vx1p      x1p_src  0 pwl(0 0.9 {tsum - tclk + 1u} 0.9 {tsum - tclk + 1.002u} 1.15)
vx1n      x1n_src  0 pwl(0 0.9 {tsum - tclk + 1u} 0.9 {tsum - tclk + 1.002u} 0.65)
rx1p      x1p_src  x1p      1k
rx1n      x1n_src  x1n      1k

* The swing copy's x1 takes A to +0.625 V and holds it there before the
* step. par is held low, so the -z^-2 arrays move no charge, and with D
* fixed A[n] = 2 A[n-1] + x1[n-1]: x1 (per cycle, sampled on phase 2) runs
* +0.625 V, then -0.625 V to hold A, then -0.125 V, which with the z^-1
* branch's +0.625 V steps A by 0.5 V to +1.125 V. The first of these x1
* values is sampled in the last cycle of reset, which leaves the sampling
* branches alone, and moves A in the first phase 1 after the release.
vx1p_sw   x1p_sw_src 0 pwl(0 0.9
+ {tsum - 3*tclk + 1u} 0.9 {tsum - 3*tclk + 1.002u} 1.2125
+ {tsum - 2*tclk + 1u} 1.2125 {tsum - 2*tclk + 1.002u} 0.5875
+ {tsum - tclk + 1u} 0.5875 {tsum - tclk + 1.002u} 0.8375)
vx1n_sw   x1n_sw_src 0 pwl(0 0.9
+ {tsum - 3*tclk + 1u} 0.9 {tsum - 3*tclk + 1.002u} 0.5875
+ {tsum - 2*tclk + 1u} 0.5875 {tsum - 2*tclk + 1.002u} 1.2125
+ {tsum - tclk + 1u} 1.2125 {tsum - tclk + 1.002u} 0.9625)
rx1p_sw   x1p_sw_src x1p_sw  1k
rx1n_sw   x1n_sw_src x1n_sw  1k

vvinp vinp_src 0 dc 0.9
vvinn vinn_src 0 dc 0.9
rvinp vinp_src vinp 1k
rvinn vinn_src vinn 1k

* selects at mid-scale and par low, as the logic holds them out of reset
vsel_high sel_high 0 dc {vdd}
vsel_low  sel_low  0 dc 0
rsel0_0 sel_high sel0_0 1k
rsel0_1 sel_high sel0_1 1k
rsel0_2 sel_high sel0_2 1k
rsel0_3 sel_high sel0_3 1k
rsel0_4 sel_low  sel0_4 1k
rsel0_5 sel_low  sel0_5 1k
rsel0_6 sel_low  sel0_6 1k
rsel0_7 sel_low  sel0_7 1k
rsel1_0 sel_high sel1_0 1k
rsel1_1 sel_high sel1_1 1k
rsel1_2 sel_high sel1_2 1k
rsel1_3 sel_high sel1_3 1k
rsel1_4 sel_low  sel1_4 1k
rsel1_5 sel_low  sel1_5 1k
rsel1_6 sel_low  sel1_6 1k
rsel1_7 sel_low  sel1_7 1k
rpar    sel_low  par    1k

* ============================================================================
* Run and figures
* ============================================================================

* KLU solver
.options klu

* steps up to tclk/128 (30.5 ns)
.tran 5n {tsum + 5u} 0 {tclk/128}
.csparam tsum = {tsum}

.control
save ap an ap_sw an_sw vcm
run

* A before the step, 10 ns ahead of the step cycle; settled at 1.7 us and at
* the end of phase 1 (1.89 us); final near 5 us into the held phase 1, past
* settling, so the figure leaves out the static gain error
let t_before = tsum - 10n
let t_settle = tsum + 1.7u
let t_end    = tsum + 1.89u
let t_final  = tsum + 4.95u

let a_step = v(ap) - v(an)
meas tran a_before find a_step at=$&t_before
meas tran a_settle find a_step at=$&t_settle
meas tran a_end    find a_step at=$&t_end
meas tran a_final  find a_step at=$&t_final

let step_v    = a_final - a_before
let error_pct = 100*abs(a_settle - a_final)/0.5
let end_pct   = 100*abs(a_end - a_final)/0.5

if abs(step_v - 0.5) > 0.05
  echo "Error: A stepped by $&step_v V, not 0.5 V"
end

* the same step, ending at the swing end A = +1.125 V
let s_step = v(ap_sw) - v(an_sw)
meas tran s_before find s_step at=$&t_before
meas tran s_settle find s_step at=$&t_settle
meas tran s_final  find s_step at=$&t_final

let swing_step_v    = s_final - s_before
let swing_error_pct = 100*abs(s_settle - s_final)/0.5

if abs(swing_step_v - 0.5) > 0.05
  echo "Error: A stepped by $&swing_step_v V at the swing end, not 0.5 V"
end
if abs(s_final - 1.125) > 0.05
  echo "Error: the swing-end step ended at A = $&s_final V, not 1.125 V"
end

* output common mode at the end of every phase, 20 ns before it falls, from
* the first cycle after the release of reset to phase 1 of the step cycle,
* after which phase 1 is held (the edges' switching glitches are left out)
let cm_main  = abs((v(ap) + v(an))/2 - v(vcm))
let cm_swing = abs((v(ap_sw) + v(an_sw))/2 - v(vcm))
let cm_excursion_mv = 0
let t_rel = tsum - 2*tclk
let k = 0
while k < 3
  let t_p1 = t_rel + k*tclk + 1.88e-6
  meas tran cm1 find cm_main at=$&t_p1
  meas tran cm3 find cm_swing at=$&t_p1
  let cm_excursion_mv = max(cm_excursion_mv, 1e3*max(cm1, cm3))
  if k < 2
    let t_p2 = t_rel + k*tclk + 3.83e-6
    meas tran cm2 find cm_main at=$&t_p2
    meas tran cm4 find cm_swing at=$&t_p2
    let cm_excursion_mv = max(cm_excursion_mv, 1e3*max(cm2, cm4))
  end
  let k = k + 1
end

echo "step_v = $&step_v"
echo "error_pct = $&error_pct"
echo "end_pct = $&end_pct"
echo "swing_final_v = $&s_final"
echo "swing_error_pct = $&swing_error_pct"
echo "cm_excursion_mv = $&cm_excursion_mv"
.endc

.end
