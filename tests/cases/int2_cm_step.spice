int2_cm_step: common mode of the second integrator at the phase edges

* ----------------------------------------------------------------------------
* int2_cm_step.spice  common-mode charge of I2 across the phases
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/benches/csd_phases.inc
.include $ROOT/design/csd_int2.spice
.include $ROOT/design/csd_quantizer.spice

* ============================================================================
* Device under test
* ============================================================================
* The conditions of the main copy of int2_settle before its step: x1 and X
* at Vcm, selects at mid-scale, par low.
xbias iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias
xint2 vcm vcm vinp vinn ap an ap an
+ sel_high sel_high sel_high sel_high sel_low sel_low sel_low sel_low
+ sel_high sel_high sel_high sel_high sel_low sel_low sel_low sel_low sel_low
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc
+ phi1 phi1d phi2 phi2d rst vdd 0 csd_int2
xquant ap an vrefp vrefm phi1 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 csd_quantizer

vvinp vinp_src 0 dc 0.9
vvinn vinn_src 0 dc 0.9
rvinp vinp_src vinp 1k
rvinn vinn_src vinn 1k
vsel_high sel_high 0 dc {vdd}
vsel_low  sel_low  0 dc 0

.options klu
.param tstop = {(reset_cycles + 4)*tclk}
.tran 5n {tstop}
.csparam tstop = {tstop}
.csparam tcycles = {reset_cycles}

.control
save ap an vcm vcmi xint2.cmc xint2.sump xint2.sumn xint2.xcore.xota.rbp xint2.xcore.xota.rbn
save @m.xint2.xcore.xota.xncp.msky130_fd_pr__nfet_01v8[id] @m.xint2.xcore.xota.xncn.msky130_fd_pr__nfet_01v8[id]
save @m.xint2.xcore.xota.xcmcp.msky130_fd_pr__nfet_01v8[id] @m.xint2.xcore.xota.xsinkp1.msky130_fd_pr__nfet_01v8[id]
save @m.xint2.xcore.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[id]
save xint2.xcore.x1_topp xint2.xcore.x1_topn xint2.xcore.in_topp xint2.xcore.in_topn xint2.xcore.z1_topp xint2.xcore.z1_topn xint2.xcore.za_topp xint2.xcore.za_topn xint2.xcore.zb_topp xint2.xcore.zb_topn
save xint2.xcore.x1_p0 xint2.xcore.x1_p1 xint2.xcore.x1_p2 xint2.xcore.x1_p3 xint2.xcore.x1_p4 xint2.xcore.x1_p5 xint2.xcore.x1_p6 xint2.xcore.x1_p7 xint2.xcore.x1_n0 xint2.xcore.x1_n1
save xint2.xcore.x1_n2 xint2.xcore.x1_n3 xint2.xcore.x1_n4 xint2.xcore.x1_n5 xint2.xcore.x1_n6 xint2.xcore.x1_n7 xint2.xcore.in_p0 xint2.xcore.in_p1 xint2.xcore.in_p2 xint2.xcore.in_p3
save xint2.xcore.in_p4 xint2.xcore.in_p5 xint2.xcore.in_p6 xint2.xcore.in_p7 xint2.xcore.in_n0 xint2.xcore.in_n1 xint2.xcore.in_n2 xint2.xcore.in_n3 xint2.xcore.in_n4 xint2.xcore.in_n5
save xint2.xcore.in_n6 xint2.xcore.in_n7 xint2.xcore.z1_p0 xint2.xcore.z1_p1 xint2.xcore.z1_p2 xint2.xcore.z1_p3 xint2.xcore.z1_p4 xint2.xcore.z1_p5 xint2.xcore.z1_p6 xint2.xcore.z1_p7
save xint2.xcore.z1_n0 xint2.xcore.z1_n1 xint2.xcore.z1_n2 xint2.xcore.z1_n3 xint2.xcore.z1_n4 xint2.xcore.z1_n5 xint2.xcore.z1_n6 xint2.xcore.z1_n7 xint2.xcore.za_p0 xint2.xcore.za_p1
save xint2.xcore.za_p2 xint2.xcore.za_p3 xint2.xcore.za_p4 xint2.xcore.za_p5 xint2.xcore.za_p6 xint2.xcore.za_p7 xint2.xcore.za_n0 xint2.xcore.za_n1 xint2.xcore.za_n2 xint2.xcore.za_n3
save xint2.xcore.za_n4 xint2.xcore.za_n5 xint2.xcore.za_n6 xint2.xcore.za_n7 xint2.xcore.zb_p0 xint2.xcore.zb_p1 xint2.xcore.zb_p2 xint2.xcore.zb_p3 xint2.xcore.zb_p4 xint2.xcore.zb_p5
save xint2.xcore.zb_p6 xint2.xcore.zb_p7 xint2.xcore.zb_n0 xint2.xcore.zb_n1 xint2.xcore.zb_n2 xint2.xcore.zb_n3 xint2.xcore.zb_n4 xint2.xcore.zb_n5 xint2.xcore.zb_n6 xint2.xcore.zb_n7
run

* common mode of the outputs and of the summing nodes, mV from their targets
let vo_cm = 1e3*((v(ap) + v(an))/2 - v(vcm))
let vi_cm = 1e3*((v(xint2.sump) + v(xint2.sumn))/2 - v(vcmi))
let cmc_mv = 1e3*v(xint2.cmc)
let refresh_mv = 1e3*(v(xint2.xcore.xota.rbp) + v(xint2.xcore.xota.rbn))/2

* branch currents, uA a side
let fold_ua = 1e6*(@m.xint2.xcore.xota.xncp.msky130_fd_pr__nfet_01v8[id] + @m.xint2.xcore.xota.xncn.msky130_fd_pr__nfet_01v8[id])/2
let control_ua = 1e6*@m.xint2.xcore.xota.xcmcp.msky130_fd_pr__nfet_01v8[id]
let sink_ua = 1e6*@m.xint2.xcore.xota.xsinkp1.msky130_fd_pr__nfet_01v8[id]
let pair_ua = 1e6*@m.xint2.xcore.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[id]

* common-mode charge of each array's top plate and of the integrating
* capacitors on the summing side, fC, nominal 50 fF units
let q_x1_p = 50e-15*(8*v(xint2.xcore.x1_topp) - (v(xint2.xcore.x1_p0) + v(xint2.xcore.x1_p1) + v(xint2.xcore.x1_p2) + v(xint2.xcore.x1_p3) + v(xint2.xcore.x1_p4) + v(xint2.xcore.x1_p5) + v(xint2.xcore.x1_p6) + v(xint2.xcore.x1_p7)))
let q_x1_n = 50e-15*(8*v(xint2.xcore.x1_topn) - (v(xint2.xcore.x1_n0) + v(xint2.xcore.x1_n1) + v(xint2.xcore.x1_n2) + v(xint2.xcore.x1_n3) + v(xint2.xcore.x1_n4) + v(xint2.xcore.x1_n5) + v(xint2.xcore.x1_n6) + v(xint2.xcore.x1_n7)))
let qcm_x1 = 1e15*(q_x1_p + q_x1_n)/2
let q_in_p = 50e-15*(8*v(xint2.xcore.in_topp) - (v(xint2.xcore.in_p0) + v(xint2.xcore.in_p1) + v(xint2.xcore.in_p2) + v(xint2.xcore.in_p3) + v(xint2.xcore.in_p4) + v(xint2.xcore.in_p5) + v(xint2.xcore.in_p6) + v(xint2.xcore.in_p7)))
let q_in_n = 50e-15*(8*v(xint2.xcore.in_topn) - (v(xint2.xcore.in_n0) + v(xint2.xcore.in_n1) + v(xint2.xcore.in_n2) + v(xint2.xcore.in_n3) + v(xint2.xcore.in_n4) + v(xint2.xcore.in_n5) + v(xint2.xcore.in_n6) + v(xint2.xcore.in_n7)))
let qcm_in = 1e15*(q_in_p + q_in_n)/2
let q_z1_p = 50e-15*(8*v(xint2.xcore.z1_topp) - (v(xint2.xcore.z1_p0) + v(xint2.xcore.z1_p1) + v(xint2.xcore.z1_p2) + v(xint2.xcore.z1_p3) + v(xint2.xcore.z1_p4) + v(xint2.xcore.z1_p5) + v(xint2.xcore.z1_p6) + v(xint2.xcore.z1_p7)))
let q_z1_n = 50e-15*(8*v(xint2.xcore.z1_topn) - (v(xint2.xcore.z1_n0) + v(xint2.xcore.z1_n1) + v(xint2.xcore.z1_n2) + v(xint2.xcore.z1_n3) + v(xint2.xcore.z1_n4) + v(xint2.xcore.z1_n5) + v(xint2.xcore.z1_n6) + v(xint2.xcore.z1_n7)))
let qcm_z1 = 1e15*(q_z1_p + q_z1_n)/2
let q_za_p = 50e-15*(8*v(xint2.xcore.za_topp) - (v(xint2.xcore.za_p0) + v(xint2.xcore.za_p1) + v(xint2.xcore.za_p2) + v(xint2.xcore.za_p3) + v(xint2.xcore.za_p4) + v(xint2.xcore.za_p5) + v(xint2.xcore.za_p6) + v(xint2.xcore.za_p7)))
let q_za_n = 50e-15*(8*v(xint2.xcore.za_topn) - (v(xint2.xcore.za_n0) + v(xint2.xcore.za_n1) + v(xint2.xcore.za_n2) + v(xint2.xcore.za_n3) + v(xint2.xcore.za_n4) + v(xint2.xcore.za_n5) + v(xint2.xcore.za_n6) + v(xint2.xcore.za_n7)))
let qcm_za = 1e15*(q_za_p + q_za_n)/2
let q_zb_p = 50e-15*(8*v(xint2.xcore.zb_topp) - (v(xint2.xcore.zb_p0) + v(xint2.xcore.zb_p1) + v(xint2.xcore.zb_p2) + v(xint2.xcore.zb_p3) + v(xint2.xcore.zb_p4) + v(xint2.xcore.zb_p5) + v(xint2.xcore.zb_p6) + v(xint2.xcore.zb_p7)))
let q_zb_n = 50e-15*(8*v(xint2.xcore.zb_topn) - (v(xint2.xcore.zb_n0) + v(xint2.xcore.zb_n1) + v(xint2.xcore.zb_n2) + v(xint2.xcore.zb_n3) + v(xint2.xcore.zb_n4) + v(xint2.xcore.zb_n5) + v(xint2.xcore.zb_n6) + v(xint2.xcore.zb_n7)))
let qcm_zb = 1e15*(q_zb_p + q_zb_n)/2
let qcm_int = 1e15*400e-15*((v(xint2.sump) + v(xint2.sumn))/2 - (v(ap) + v(an))/2)

* instants: end of phase 2, gap after it, mid phase 1, end of phase 1, gap
* after it, mid phase 2
let offsets = vector(6)
let offsets[0] = -0.075e-6
let offsets[1] = -0.01e-6
let offsets[2] = 1.0e-6
let offsets[3] = 1.88e-6
let offsets[4] = 1.935e-6
let offsets[5] = 2.9e-6
echo "cycle instant vo_cm vi_cm cmc refresh fold control sink pair qx1 qin qz1 qza qzb qint"
let k = 0
while k < 3
  let j = 0
  while j < 6
    let t = (tcycles + 1 + k)*tclk + offsets[j]
    let row = vector(14)
    meas tran r0 find vo_cm at=$&t
    meas tran r1 find vi_cm at=$&t
    meas tran r2 find cmc_mv at=$&t
    meas tran r3 find refresh_mv at=$&t
    meas tran r4 find fold_ua at=$&t
    meas tran r5 find control_ua at=$&t
    meas tran r6 find sink_ua at=$&t
    meas tran r7 find pair_ua at=$&t
    meas tran r8 find qcm_x1 at=$&t
    meas tran r9 find qcm_in at=$&t
    meas tran r10 find qcm_z1 at=$&t
    meas tran r11 find qcm_za at=$&t
    meas tran r12 find qcm_zb at=$&t
    meas tran r13 find qcm_int at=$&t
    echo "cm_row $&k $&j $&r0 $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 $&r7 $&r8 $&r9 $&r10 $&r11 $&r12 $&r13"
    let j = j + 1
  end
  let k = k + 1
end

* step of the output common mode between the phases in the last cycle
let t_e1 = (tcycles + 3)*tclk + 1.88e-6
let t_e2 = (tcycles + 4)*tclk - 0.075e-6
meas tran cm_end1 find vo_cm at=$&t_e1
meas tran cm_end2 find vo_cm at=$&t_e2
echo "cm_end1_mv = $&cm_end1"
echo "cm_end2_mv = $&cm_end2"
.endc

.end
