int2_loop: second integrator loop gain in both frozen phases

* ----------------------------------------------------------------------------
* int2_loop.spice  second integrator loop gain, frozen phases
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/benches/csd_phases.inc
.include $ROOT/design/csd_int1.spice
.include $ROOT/design/csd_int2.spice
.include $ROOT/design/csd_quantizer.spice

* frozen-phase AC sweeps, 0 where a run judges the operating point alone
.param   ac_sweeps = 1
.csparam ac_sweeps = {ac_sweeps}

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

* ============================================================================
* Output-branch probes of OTA2
* ============================================================================
* The schematic names OTA2's inner nets xota.foldp and the extracted core
* xota_foldp. Each name is tied to a -0.5 V sentinel through 1 TOhm, so the
* name that does not exist sits exactly on the sentinel and the real one
* loses under 2 pA. The control block fails when a pair does not hold
* exactly one sentinel.
vsentinel sentinel 0 dc -0.5
rfoldp_s xint2.xcore.xota.foldp sentinel 1t noisy=0
rfoldp_e xint2.xcore.xota_foldp sentinel 1t noisy=0
rfoldn_s xint2.xcore.xota.foldn sentinel 1t noisy=0
rfoldn_e xint2.xcore.xota_foldn sentinel 1t noisy=0
rtopp_s  xint2.xcore.xota.topp  sentinel 1t noisy=0
rtopp_e  xint2.xcore.xota_topp  sentinel 1t noisy=0
rtopn_s  xint2.xcore.xota.topn  sentinel 1t noisy=0
rtopn_e  xint2.xcore.xota_topn  sentinel 1t noisy=0
rvbs_s   xint2.xcore.xota.vbs   sentinel 1t noisy=0
rvbs_e   xint2.xcore.xota_vbs   sentinel 1t noisy=0
rvbc_s   xint2.xcore.xota.vbc   sentinel 1t noisy=0
rvbc_e   xint2.xcore.xota_vbc   sentinel 1t noisy=0
bfoldp   foldp_c 0 v = v(xint2.xcore.xota.foldp) + v(xint2.xcore.xota_foldp) - v(sentinel)
bfoldn   foldn_c 0 v = v(xint2.xcore.xota.foldn) + v(xint2.xcore.xota_foldn) - v(sentinel)
btopp    topp_c  0 v = v(xint2.xcore.xota.topp)  + v(xint2.xcore.xota_topp)  - v(sentinel)
btopn    topn_c  0 v = v(xint2.xcore.xota.topn)  + v(xint2.xcore.xota_topn)  - v(sentinel)
bvbs     vbs_c   0 v = v(xint2.xcore.xota.vbs)   + v(xint2.xcore.xota_vbs)   - v(sentinel)
bvbc     vbc_c   0 v = v(xint2.xcore.xota.vbc)   + v(xint2.xcore.xota_vbc)   - v(sentinel)
evdd     vdd_c   0 vdd 0 1
eap      ap_c    0 ap 0 1
ean      an_c    0 an 0 1
evbp     vbp_c   0 vbp 0 1
evbpc    vbpc_c  0 vbpc 0 1
ecmc     cmc_c   0 xint2.cmc 0 1

* Replicas of one finger of each output-branch device, on copies of its
* terminal voltages, give vdsat on both netlists. Their sizes must follow
* csd_ota2.
xrpsp  topp_c  vbp_c  vdd_c   vdd_c sky130_fd_pr__pfet_01v8 w=9.6  l=6
xrpsn  topn_c  vbp_c  vdd_c   vdd_c sky130_fd_pr__pfet_01v8 w=9.6  l=6
xrpcp  ap_c    vbpc_c topp_c  vdd_c sky130_fd_pr__pfet_01v8 w=6.4  l=2
xrpcn  an_c    vbpc_c topn_c  vdd_c sky130_fd_pr__pfet_01v8 w=6.4  l=2
xrncp  ap_c    vbc_c  foldp_c 0     sky130_fd_pr__nfet_01v8 w=6.4  l=4
xrncn  an_c    vbc_c  foldn_c 0     sky130_fd_pr__nfet_01v8 w=6.4  l=4
xrskp  foldp_c vbs_c  0       0     sky130_fd_pr__nfet_01v8 w=8    l=8
xrskn  foldn_c vbs_c  0       0     sky130_fd_pr__nfet_01v8 w=8    l=8
xrcmp  foldp_c cmc_c  0       0     sky130_fd_pr__nfet_01v8 w=2    l=2
xrcmn  foldn_c cmc_c  0       0     sky130_fd_pr__nfet_01v8 w=2    l=2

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

* ============================================================================
* Output-branch margins at the swing ends, summing phase
* ============================================================================
alter vphi1  dc = $supply
alter vphi1d dc = $supply
alter vphi2  dc = 0
alter vphi2d dc = 0
set probes_ok = 1
foreach point 1 -1
  let shift = 0.5625*$point
  let shift_n = -shift
  alter vswingp dc = shift
  alter vswingn dc = shift_n
  op
  if $point > 0
    set end = high
  else
    set end = low
  end

  * each probe pair must hold exactly one sentinel
  let missing = vector(6)
  let missing[0] = (abs(v(xint2.xcore.xota.foldp) - v(sentinel)) lt 1e-6) + (abs(v(xint2.xcore.xota_foldp) - v(sentinel)) lt 1e-6)
  let missing[1] = (abs(v(xint2.xcore.xota.foldn) - v(sentinel)) lt 1e-6) + (abs(v(xint2.xcore.xota_foldn) - v(sentinel)) lt 1e-6)
  let missing[2] = (abs(v(xint2.xcore.xota.topp) - v(sentinel)) lt 1e-6) + (abs(v(xint2.xcore.xota_topp) - v(sentinel)) lt 1e-6)
  let missing[3] = (abs(v(xint2.xcore.xota.topn) - v(sentinel)) lt 1e-6) + (abs(v(xint2.xcore.xota_topn) - v(sentinel)) lt 1e-6)
  let missing[4] = (abs(v(xint2.xcore.xota.vbs) - v(sentinel)) lt 1e-6) + (abs(v(xint2.xcore.xota_vbs) - v(sentinel)) lt 1e-6)
  let missing[5] = (abs(v(xint2.xcore.xota.vbc) - v(sentinel)) lt 1e-6) + (abs(v(xint2.xcore.xota_vbc) - v(sentinel)) lt 1e-6)
  if vecmin(missing) < 1 or vecmax(missing) > 1
    echo "Error: an OTA2 fold, source or bias node was not found at the $end swing end"
    set probes_ok = 0
  end

  let m_source_p  = 1e3*(v(vdd_c) - v(topp_c) - abs(@m.xrpsp.msky130_fd_pr__pfet_01v8[vdsat]))
  let m_source_n  = 1e3*(v(vdd_c) - v(topn_c) - abs(@m.xrpsn.msky130_fd_pr__pfet_01v8[vdsat]))
  let m_pcasc_p   = 1e3*(v(topp_c) - v(ap_c) - abs(@m.xrpcp.msky130_fd_pr__pfet_01v8[vdsat]))
  let m_pcasc_n   = 1e3*(v(topn_c) - v(an_c) - abs(@m.xrpcn.msky130_fd_pr__pfet_01v8[vdsat]))
  let m_ncasc_p   = 1e3*(v(ap_c) - v(foldp_c) - abs(@m.xrncp.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_ncasc_n   = 1e3*(v(an_c) - v(foldn_c) - abs(@m.xrncn.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_sink_p    = 1e3*(v(foldp_c) - abs(@m.xrskp.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_sink_n    = 1e3*(v(foldn_c) - abs(@m.xrskn.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_control_p = 1e3*(v(foldp_c) - abs(@m.xrcmp.msky130_fd_pr__nfet_01v8[vdsat]))
  let m_control_n = 1e3*(v(foldn_c) - abs(@m.xrcmn.msky130_fd_pr__nfet_01v8[vdsat]))
  let node_mv = vector(7)
  let node_mv[0] = 1e3*v(topp_c)
  let node_mv[1] = 1e3*v(topn_c)
  let node_mv[2] = 1e3*v(foldp_c)
  let node_mv[3] = 1e3*v(foldn_c)
  let node_mv[4] = 1e3*v(cmc_c)
  let node_mv[5] = 1e3*v(vbs_c)
  let node_mv[6] = 1e3*v(vbc_c)
  echo "OTA2 at the $end swing end, topp topn foldp foldn cmc vbs vbc in mV: $&node_mv"
  if $probes_ok = 1
    echo "margin_{$end}_source_p_mv = $&m_source_p"
    echo "margin_{$end}_source_n_mv = $&m_source_n"
    echo "margin_{$end}_pcascode_p_mv = $&m_pcasc_p"
    echo "margin_{$end}_pcascode_n_mv = $&m_pcasc_n"
    echo "margin_{$end}_ncascode_p_mv = $&m_ncasc_p"
    echo "margin_{$end}_ncascode_n_mv = $&m_ncasc_n"
    echo "margin_{$end}_sink_p_mv = $&m_sink_p"
    echo "margin_{$end}_sink_n_mv = $&m_sink_n"
    echo "margin_{$end}_control_p_mv = $&m_control_p"
    echo "margin_{$end}_control_n_mv = $&m_control_n"
  end
end

.endc

.end
