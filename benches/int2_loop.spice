int2_loop: second integrator loop gain in both frozen phases

* ----------------------------------------------------------------------------
* int2_loop.spice  second integrator loop gain, frozen phases
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/benches/csd_phases.inc
.include $ROOT/design/csd_int1.spice
.include $ROOT/design/csd_int2.spice
.include $ROOT/design/csd_quantizer.spice

xbias   iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias

* ============================================================================
* Held levels
* ============================================================================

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
* DC paths of the frozen phase
* ============================================================================
* Each output plate feeds its own virtual ground through 1 GOhm, shifted down
* by vcm - vcmi, which closes the differential loop at DC with its corner
* near 400 Hz, more than three decades under the loop's unity gain. vswingp
* and vswingn shift the two sides by a further +-0.5625 V, so that A sits at
* +-1.125 V for the swing-end points.
bshiftp shiftp 0 v = v(fbp) - v(vcm) + v(vcmi)
bshiftn shiftn 0 v = v(fbn) - v(vcm) + v(vcmi)
vswingp shiftp pathp dc 0
vswingn shiftn pathn dc 0
rpathp  pathp xint2.sump 1g noisy=0
rpathn  pathn xint2.sumn 1g noisy=0

* The CMFB node gets 1 GOhm from each sense input and from a source set from
* the clocked transient, vcmfb = 3 vc - 2 vo, which puts the output common
* mode at the transient's own level vo. They sit on the feedback side of the
* break, so every path of the loop crosses it.
vcmfb   cmfb_src 0 dc 0.7
rcmfb   cmfb_src xint2.cmc 1g noisy=0
rsenp   fbp xint2.cmc 1g noisy=0
rsenn   fbn xint2.cmc 1g noisy=0

* the first OTA only drives x1 here, so its CMFB node is simply tied to vbn
rcmc1   vbn xint1.xota.cmc 1g noisy=0

* KLU solver
.options klu

.control

* The transient holds reset for its 16 cycles from csd_phases.inc, as the
* logic does after power-up, because the CMFB converges through reset.
* After a 4-cycle reset the output common mode was still 33 to 51 mV from
* Vcm at cycles 10 and 11. With the code frozen, the z^-1 and -z^-2 paths
* make a double integrator, so a differential error ramps up after release.
* The CMFB level is taken over the two cycles after release, and what is
* left of A's drift at their end is printed as drift_v.
set vgp           = xint2.sump
set vgn           = xint2.sumn
set outp          = ap
set outn          = an
set cmc           = xint2.cmc
set transfer      = 1
set transfer_name = summing
set cmfb_cycle    = 16
set points        = ( 0 1 -1 )
.include $ROOT/benches/csd_loop_control.inc

.endc

.end
