switch: on-resistance and floating-plate droop of the unit switch

* ----------------------------------------------------------------------------
* switch.spice  unit transmission gate: on-resistance and hold droop
* ----------------------------------------------------------------------------
* The droop figure leaves out the injection at the opening edge and the
* far-side step, and inject_mv prints the injection apart (plate error at
* 400 ns).

vvdd vdd 0 dc {vdd}

* ============================================================================
* On-resistance
* ============================================================================
ven_on  en_on  0 dc {vdd}
venb_on enb_on 0 dc 0
vron_a  ron_a  0 dc 0.9
vron_d  ron_b  ron_a dc 1m
xron    ron_a  ron_b en_on enb_on vdd 0 csd_tgate

* ============================================================================
* Hold droop
* ============================================================================
* switch on until 200 ns, off from 202 ns; far side steps at 300 ns
ven  en  0 pwl(0 {vdd} 200n {vdd} 202n 0)
venb enb 0 pwl(0 0 200n 0 202n {vdd})

vf0l f0l 0 pwl(0 0.3 300n 0.3 310n 0.3)
vf0h f0h 0 pwl(0 0.3 300n 0.3 310n 1.5)
vf1l f1l 0 pwl(0 0.6 300n 0.6 310n 0.3)
vf1h f1h 0 pwl(0 0.6 300n 0.6 310n 1.5)
vf2l f2l 0 pwl(0 0.9 300n 0.9 310n 0.3)
vf2h f2h 0 pwl(0 0.9 300n 0.9 310n 1.5)
vf3l f3l 0 pwl(0 1.2 300n 1.2 310n 0.3)
vf3h f3h 0 pwl(0 1.2 300n 1.2 310n 1.5)
vf4l f4l 0 pwl(0 1.5 300n 1.5 310n 0.3)
vf4h f4h 0 pwl(0 1.5 300n 1.5 310n 1.5)

xs0l f0l p0l en enb vdd 0 csd_tgate
xs0h f0h p0h en enb vdd 0 csd_tgate
xs1l f1l p1l en enb vdd 0 csd_tgate
xs1h f1h p1h en enb vdd 0 csd_tgate
xs2l f2l p2l en enb vdd 0 csd_tgate
xs2h f2h p2h en enb vdd 0 csd_tgate
xs3l f3l p3l en enb vdd 0 csd_tgate
xs3h f3h p3h en enb vdd 0 csd_tgate
xs4l f4l p4l en enb vdd 0 csd_tgate
xs4h f4h p4h en enb vdd 0 csd_tgate

xc0l p0l 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc0h p0h 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1l p1l 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1h p1h 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2l p2l 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2h p2h 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3l p3l 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3h p3h 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc4l p4l 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc4h p4h 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
* on-resistance sweep
dc vron_a 0.3 1.5 0.01
let ron_kohm = 1e-3/abs(i(vron_d))/1e3
let ron_max_kohm = vecmax(ron_kohm)
let ron_min_kohm = vecmin(ron_kohm)
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"

* hold droop, from 400 ns to one cycle later
tran 2n 4.5u
let droop_mv = 0
let inject_mv = 0
meas tran s0l find v(p0l) at=400n
meas tran e0l find v(p0l) at=4.30625u
let droop_mv = max(droop_mv, 1e3*abs(e0l - s0l))
let inject_mv = max(inject_mv, 1e3*abs(s0l - 0.3))
meas tran s0h find v(p0h) at=400n
meas tran e0h find v(p0h) at=4.30625u
let droop_mv = max(droop_mv, 1e3*abs(e0h - s0h))
let inject_mv = max(inject_mv, 1e3*abs(s0h - 0.3))
meas tran s1l find v(p1l) at=400n
meas tran e1l find v(p1l) at=4.30625u
let droop_mv = max(droop_mv, 1e3*abs(e1l - s1l))
let inject_mv = max(inject_mv, 1e3*abs(s1l - 0.6))
meas tran s1h find v(p1h) at=400n
meas tran e1h find v(p1h) at=4.30625u
let droop_mv = max(droop_mv, 1e3*abs(e1h - s1h))
let inject_mv = max(inject_mv, 1e3*abs(s1h - 0.6))
meas tran s2l find v(p2l) at=400n
meas tran e2l find v(p2l) at=4.30625u
let droop_mv = max(droop_mv, 1e3*abs(e2l - s2l))
let inject_mv = max(inject_mv, 1e3*abs(s2l - 0.9))
meas tran s2h find v(p2h) at=400n
meas tran e2h find v(p2h) at=4.30625u
let droop_mv = max(droop_mv, 1e3*abs(e2h - s2h))
let inject_mv = max(inject_mv, 1e3*abs(s2h - 0.9))
meas tran s3l find v(p3l) at=400n
meas tran e3l find v(p3l) at=4.30625u
let droop_mv = max(droop_mv, 1e3*abs(e3l - s3l))
let inject_mv = max(inject_mv, 1e3*abs(s3l - 1.2))
meas tran s3h find v(p3h) at=400n
meas tran e3h find v(p3h) at=4.30625u
let droop_mv = max(droop_mv, 1e3*abs(e3h - s3h))
let inject_mv = max(inject_mv, 1e3*abs(s3h - 1.2))
meas tran s4l find v(p4l) at=400n
meas tran e4l find v(p4l) at=4.30625u
let droop_mv = max(droop_mv, 1e3*abs(e4l - s4l))
let inject_mv = max(inject_mv, 1e3*abs(s4l - 1.5))
meas tran s4h find v(p4h) at=400n
meas tran e4h find v(p4h) at=4.30625u
let droop_mv = max(droop_mv, 1e3*abs(e4h - s4h))
let inject_mv = max(inject_mv, 1e3*abs(s4h - 1.5))

echo "droop_mv = $&droop_mv"
echo "inject_mv = $&inject_mv"
.endc

.end
