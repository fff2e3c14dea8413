calibrate_int1: DAC1 unit gains, X gain, OTA1 gain, bandwidth, offset and slew of I1

* ----------------------------------------------------------------------------
* int1.spice  I1 calibration fixture, transfer phase frozen
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/design/csd_int1.spice

xbias   iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias

* ============================================================================
* Drives
* ============================================================================
* X steps by 0.5 V at 100 ns for the slew transient
vvinp   vinp_src 0 dc 0.9 ac 0 pulse(0.9 1.15 100n 2n 2n 1 2)
rvinp   vinp_src vinp 1k
vvinn   vinn_src 0 dc 0.9 ac 0 pulse(0.9 0.65 100n 2n 2n 1 2)
rvinn   vinn_src vinn 1k

* ============================================================================
* Phases and selects, frozen in phase 2 at mid-scale
* ============================================================================
vphi1   phi1  0 dc 0
vphi1d  phi1d 0 dc 0
vphi2   phi2  0 dc {vdd}
vphi2d  phi2d 0 dc {vdd}
vrst    rst   0 dc 0
vsel0   sel0  0 dc {vdd}
vsel1   sel1  0 dc {vdd}
vsel2   sel2  0 dc {vdd}
vsel3   sel3  0 dc {vdd}
vsel4   sel4  0 dc 0
vsel5   sel5  0 dc 0
vsel6   sel6  0 dc 0
vsel7   sel7  0 dc 0

* ============================================================================
* Device under test and its load
* ============================================================================
xint1   vinp vinn x1p x1n x1p x1n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+       vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d rst vdd 0 csd_int1

* The I2 x1 array samples x1 in phase 2, so in this frozen phase it is
* eight 50 fF units per side from x1 to Vcmi, its switches left out.
xloadp0 x1p vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadp1 x1p vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadp2 x1p vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadp3 x1p vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadp4 x1p vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadp5 x1p vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadp6 x1p vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadp7 x1p vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadn0 x1n vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadn1 x1n vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadn2 x1n vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadn3 x1n vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadn4 x1n vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadn5 x1n vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadn6 x1n vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xloadn7 x1n vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* one input unit alone, for the sampling capacitance per side
vcunit  cunit 0 dc 0 ac 0
xcunit  cunit 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ============================================================================
* DC paths of the frozen phase
* ============================================================================
* Each output feeds its own virtual ground through 1 MOhm and 1 TH, shifted
* down by vcm - vcmi, which closes the differential loop at DC and leaves
* every AC sweep untouched, as in the I2 fixture.
bshiftp shiftp 0 v = v(x1p) - v(vcm) + v(vcmi)
bshiftn shiftn 0 v = v(x1n) - v(vcm) + v(vcmi)
rpathp  shiftp pathp 1meg noisy=0
rpathn  shiftn pathn 1meg noisy=0
lpathp  pathp xint1.sump 1e12
lpathn  pathn xint1.sumn 1e12

* In a frozen phase the CMFB node touches only capacitors, so this bench
* path sets it from the output common mode at a gain of about 1000 around
* vbn. A higher cmc sinks more fold current and pulls both outputs down, so
* the error enters with a plus sign. The series 1 TH leaves the path open in
* AC and holds its current in the transient.
bcmfb   cmfb_src 0 v = v(vbn) + 0.4*tanh(2500*((v(x1p) + v(x1n))/2 - v(vcm)))
rcmfb   cmfb_src cmfb_path 1g noisy=0
lcmfb   cmfb_path xint1.xota.cmc 1e12

* KLU and a start near the expected levels, as in the I2 fixture
.options klu
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(xint1.sump)=0.45 v(xint1.sumn)=0.45 v(xint1.xota.cmc)=0.7

.control
set wr_singlescale
set wr_vecnames

* ============================================================================
* Operating point of the transfer phase at mid-scale
* ============================================================================
op
let vsupply = v(vdd_src)
set supply = $&vsupply
let op_sump_v = v(xint1.sump) - v(vcmi)
let op_sumn_v = v(xint1.sumn) - v(vcmi)
let op_x1p_v = v(x1p) - v(vcm)
let op_x1n_v = v(x1n) - v(vcm)
let offset_v = v(xint1.sump) - v(xint1.sumn)
let cmc_v = v(xint1.xota.cmc)
print op_sump_v op_sumn_v op_x1p_v op_x1n_v offset_v cmc_v

* ============================================================================
* DAC1 patterns
* ============================================================================
* Vrefp moves by +1/2 and Vrefm by -1/2. All units selected first, over
* the whole band, then each unit alone.
alter @vvrefp[acmag] = 0.5
alter @vvrefm[acmag] = -0.5
foreach unit 0 1 2 3 4 5 6 7
  alter vsel$unit dc = $supply
end
ac dec 10 1 1g
let adiff = v(x1p) - v(x1n)
let sdiff = v(xint1.sump) - v(xint1.sumn)
wrdata int1_dac_all.dat adiff sdiff
destroy all

foreach unit 0 1 2 3 4 5 6 7
  alter vsel$unit dc = 0
end
foreach unit 0 1 2 3 4 5 6 7
  alter vsel$unit dc = $supply
  ac lin 1 1k 1k
  let adiff = v(x1p) - v(x1n)
  let sdiff = v(xint1.sump) - v(xint1.sumn)
  wrdata int1_dac_{$unit}.dat adiff sdiff
  destroy all
  alter vsel$unit dc = 0
end
alter @vvrefp[acmag] = 0
alter @vvrefm[acmag] = 0

* ============================================================================
* X
* ============================================================================
* The input switches close while the right plates sit on the summing node,
* a state the clocked circuit never has, through the same capacitors. The
* reference switches open with phi2d.
alter vphi2d dc = 0
alter vphi1d dc = $supply
alter @vvinp[acmag] = 0.5
alter @vvinn[acmag] = -0.5
ac lin 1 1k 1k
let adiff = v(x1p) - v(x1n)
let sdiff = v(xint1.sump) - v(xint1.sumn)
wrdata int1_x.dat adiff sdiff
destroy all
alter @vvinp[acmag] = 0
alter @vvinn[acmag] = 0

* ============================================================================
* Input unit
* ============================================================================
alter @vcunit[acmag] = 1
ac lin 1 1k 1k
let unit_cap_f = mag(i(vcunit))/(2*pi*1k)
print unit_cap_f
destroy all
alter @vcunit[acmag] = 0

* ============================================================================
* Slew
* ============================================================================
* the 0.5 V step of X at 100 ns, in the same state
save x1p x1n
tran 0.5n 2.5u 0 1n
let adiff = v(x1p) - v(x1n)
wrdata int1_step.dat adiff
.endc

.end
