int1_loop: first integrator loop gain in both frozen phases

* ----------------------------------------------------------------------------
* int1_loop.spice  first integrator loop gain, frozen phases
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/benches/csd_phases.inc
.include $ROOT/design/csd_int1.spice
.include $ROOT/design/csd_int2.spice

* frozen-phase AC sweeps, 0 where a run judges the operating point alone
.param   ac_sweeps = 1
.csparam ac_sweeps = {ac_sweeps}

* reset for the first four cycles of the transient, as after power-up
.param reset_cycles = 4

xbias   iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias

* ============================================================================
* Held levels
* ============================================================================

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
* DC paths of the frozen phase
* ============================================================================
* Each output plate feeds its own virtual ground through 1 GOhm, shifted down
* by vcm - vcmi, which closes the differential loop at DC with its corner
* near 100 Hz, four decades under the loop's unity gain. vswingp and vswingn
* stay at zero here.
bshiftp shiftp 0 v = v(fbp) - v(vcm) + v(vcmi)
bshiftn shiftn 0 v = v(fbn) - v(vcm) + v(vcmi)
vswingp shiftp pathp dc 0
vswingn shiftn pathn dc 0
rpathp  pathp xint1.sump 1g noisy=0
rpathn  pathn xint1.sumn 1g noisy=0

* The CMFB node gets 1 GOhm from each sense input and from a source set from
* the clocked transient, vcmfb = 3 vc - 2 vo, which puts the output common
* mode at the transient's own level vo. They sit on the feedback side of the
* break, so every path of the loop crosses it.
vcmfb   cmfb_src 0 dc 0.7
rcmfb   cmfb_src xint1.xota.cmc 1g noisy=0
rsenp   fbp xint1.xota.cmc 1g noisy=0
rsenn   fbn xint1.xota.cmc 1g noisy=0

* the second OTA is only a load here, so its CMFB node is simply tied to vbn
rcmc2   vbn xint2.cmc 1g noisy=0

* KLU solver
.options klu

.control
set vgp           = xint1.sump
set vgn           = xint1.sumn
set outp          = x1p
set outn          = x1n
set cmc           = xint1.xota.cmc
set transfer      = 2
set transfer_name = transfer
set cmfb_cycle    = 18
set points        = ( 0 )
.include $ROOT/benches/csd_loop_control.inc

* ============================================================================
* Input pair and tail headroom, transfer phase
* ============================================================================
alter vphi1  dc = 0
alter vphi1d dc = 0
alter vphi2  dc = $supply
alter vphi2d dc = $supply
op
let source_vsd = v(vdd) - v(xint1.xota.tailc)
let cascode_vsd = v(xint1.xota.tailc) - v(xint1.xota.tail)
let pairp_vsd = v(xint1.xota.tail) - v(xint1.xota.foldn)
let pairn_vsd = v(xint1.xota.tail) - v(xint1.xota.foldp)
let margins = vector(4)
let margins[0] = source_vsd - abs(@m.xint1.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let margins[1] = cascode_vsd - abs(@m.xint1.xota.xtailc.msky130_fd_pr__pfet_01v8[vdsat])
let margins[2] = pairp_vsd - abs(@m.xint1.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[3] = pairn_vsd - abs(@m.xint1.xota.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ota1_margin_mv = 1e3*vecmin(margins)
let input_cm = (v(xint1.sump) + v(xint1.sumn))/2
print source_vsd cascode_vsd pairp_vsd pairn_vsd input_cm ota1_margin_mv

.endc

.end
