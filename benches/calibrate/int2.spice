calibrate_int2: branch gains, gain, bandwidth, offset and slew of the extracted I2 core

* ----------------------------------------------------------------------------
* int2.spice  I2 calibration fixture, summing phase frozen
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/design/csd_quantizer.spice

xbias   iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias

* ============================================================================
* Drives
* ============================================================================
* X steps by 1 V at 100 ns for the slew transient
vvinp   vinp_src 0 dc 0.9 ac 0 pulse(0.9 1.4 100n 2n 2n 1 2)
rvinp   vinp_src vinp 1k
vvinn   vinn_src 0 dc 0.9 ac 0 pulse(0.9 0.4 100n 2n 2n 1 2)
rvinn   vinn_src vinn 1k
vx1p    x1p_src 0 dc 0.9 ac 0
rx1p    x1p_src x1p 1k
vx1n    x1n_src 0 dc 0.9 ac 0
rx1n    x1n_src x1n 1k

* ============================================================================
* Switch controls, frozen in phase 1 with par low
* ============================================================================
* Each unit array is driven as two halves (units 0 to 3 and 4 to 7), which
* gives every pattern that the fixture needs: all selected, none, or
* mid-scale. Complements follow their net.
vphi1         phi1         0 dc {vdd}
vphi2         phi2         0 dc 0
vphi1d        phi1d        0 dc {vdd}
vphi2d        phi2d        0 dc 0
vrst          rst          0 dc 0
vphi1_par     phi1_par     0 dc 0
vphi1_npar    phi1_npar    0 dc {vdd}
vphi2_par     phi2_par     0 dc 0
vphi2_npar    phi2_npar    0 dc 0
vphi2d_par    phi2d_par    0 dc 0
vphi2d_npar   phi2d_npar   0 dc 0

* input and DAC2 array, reference switches open in phase 1
vdac_sel_lo   dac_sel_lo   0 dc 0
vdac_sel_hi   dac_sel_hi   0 dc 0
vdac_unsel_lo dac_unsel_lo 0 dc 0
vdac_unsel_hi dac_unsel_hi 0 dc 0

* z^-1 and -z^-2 a arrays at mid-scale, b idle
vz1_sel_lo    z1_sel_lo    0 dc {vdd}
vz1_sel_hi    z1_sel_hi    0 dc 0
vz1_unsel_lo  z1_unsel_lo  0 dc 0
vz1_unsel_hi  z1_unsel_hi  0 dc {vdd}
vza_sel_lo    za_sel_lo    0 dc {vdd}
vza_sel_hi    za_sel_hi    0 dc 0
vza_unsel_lo  za_unsel_lo  0 dc 0
vza_unsel_hi  za_unsel_hi  0 dc {vdd}
vzb_sel_lo    zb_sel_lo    0 dc 0
vzb_sel_hi    zb_sel_hi    0 dc 0
vzb_unsel_lo  zb_unsel_lo  0 dc 0
vzb_unsel_hi  zb_unsel_hi  0 dc 0

bphi1b         phi1b         0 v = {vdd} - v(phi1)
bphi2b         phi2b         0 v = {vdd} - v(phi2)
bphi1db        phi1db        0 v = {vdd} - v(phi1d)
bphi2db        phi2db        0 v = {vdd} - v(phi2d)
brstb          rstb          0 v = {vdd} - v(rst)
bphi1_par_b    phi1_par_b    0 v = {vdd} - v(phi1_par)
bphi1_npar_b   phi1_npar_b   0 v = {vdd} - v(phi1_npar)
bphi2_par_b    phi2_par_b    0 v = {vdd} - v(phi2_par)
bphi2_npar_b   phi2_npar_b   0 v = {vdd} - v(phi2_npar)
bphi2d_par_b   phi2d_par_b   0 v = {vdd} - v(phi2d_par)
bphi2d_npar_b  phi2d_npar_b  0 v = {vdd} - v(phi2d_npar)
bdac_sel_lo_b   dac_sel_lo_b   0 v = {vdd} - v(dac_sel_lo)
bdac_sel_hi_b   dac_sel_hi_b   0 v = {vdd} - v(dac_sel_hi)
bdac_unsel_lo_b dac_unsel_lo_b 0 v = {vdd} - v(dac_unsel_lo)
bdac_unsel_hi_b dac_unsel_hi_b 0 v = {vdd} - v(dac_unsel_hi)
bz1_sel_lo_b    z1_sel_lo_b    0 v = {vdd} - v(z1_sel_lo)
bz1_sel_hi_b    z1_sel_hi_b    0 v = {vdd} - v(z1_sel_hi)
bz1_unsel_lo_b  z1_unsel_lo_b  0 v = {vdd} - v(z1_unsel_lo)
bz1_unsel_hi_b  z1_unsel_hi_b  0 v = {vdd} - v(z1_unsel_hi)
bza_sel_lo_b    za_sel_lo_b    0 v = {vdd} - v(za_sel_lo)
bza_sel_hi_b    za_sel_hi_b    0 v = {vdd} - v(za_sel_hi)
bza_unsel_lo_b  za_unsel_lo_b  0 v = {vdd} - v(za_unsel_lo)
bza_unsel_hi_b  za_unsel_hi_b  0 v = {vdd} - v(za_unsel_hi)
bzb_sel_lo_b    zb_sel_lo_b    0 v = {vdd} - v(zb_sel_lo)
bzb_sel_hi_b    zb_sel_hi_b    0 v = {vdd} - v(zb_sel_hi)
bzb_unsel_lo_b  zb_unsel_lo_b  0 v = {vdd} - v(zb_unsel_lo)
bzb_unsel_hi_b  zb_unsel_hi_b  0 v = {vdd} - v(zb_unsel_hi)

* ============================================================================
* Device under test and its load
* ============================================================================
xcore x1p x1n vinp vinn ap an ap an sump sumn cmc
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc vdd 0
+ phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db rst rstb
+ phi2_par phi2_par_b phi2_npar phi2_npar_b phi1_par phi1_par_b phi1_npar
+ phi1_npar_b phi2d_par phi2d_par_b phi2d_npar phi2d_npar_b
+ dac_sel_lo dac_sel_lo dac_sel_lo dac_sel_lo dac_sel_hi dac_sel_hi dac_sel_hi dac_sel_hi
+ dac_sel_lo_b dac_sel_lo_b dac_sel_lo_b dac_sel_lo_b dac_sel_hi_b dac_sel_hi_b dac_sel_hi_b dac_sel_hi_b
+ dac_unsel_lo dac_unsel_lo dac_unsel_lo dac_unsel_lo dac_unsel_hi dac_unsel_hi dac_unsel_hi dac_unsel_hi
+ dac_unsel_lo_b dac_unsel_lo_b dac_unsel_lo_b dac_unsel_lo_b dac_unsel_hi_b dac_unsel_hi_b dac_unsel_hi_b dac_unsel_hi_b
+ z1_sel_lo z1_sel_lo z1_sel_lo z1_sel_lo z1_sel_hi z1_sel_hi z1_sel_hi z1_sel_hi
+ z1_sel_lo_b z1_sel_lo_b z1_sel_lo_b z1_sel_lo_b z1_sel_hi_b z1_sel_hi_b z1_sel_hi_b z1_sel_hi_b
+ z1_unsel_lo z1_unsel_lo z1_unsel_lo z1_unsel_lo z1_unsel_hi z1_unsel_hi z1_unsel_hi z1_unsel_hi
+ z1_unsel_lo_b z1_unsel_lo_b z1_unsel_lo_b z1_unsel_lo_b z1_unsel_hi_b z1_unsel_hi_b z1_unsel_hi_b z1_unsel_hi_b
+ za_sel_lo za_sel_lo za_sel_lo za_sel_lo za_sel_hi za_sel_hi za_sel_hi za_sel_hi
+ za_sel_lo_b za_sel_lo_b za_sel_lo_b za_sel_lo_b za_sel_hi_b za_sel_hi_b za_sel_hi_b za_sel_hi_b
+ za_unsel_lo za_unsel_lo za_unsel_lo za_unsel_lo za_unsel_hi za_unsel_hi za_unsel_hi za_unsel_hi
+ za_unsel_lo_b za_unsel_lo_b za_unsel_lo_b za_unsel_lo_b za_unsel_hi_b za_unsel_hi_b za_unsel_hi_b za_unsel_hi_b
+ zb_sel_lo zb_sel_lo zb_sel_lo zb_sel_lo zb_sel_hi zb_sel_hi zb_sel_hi zb_sel_hi
+ zb_sel_lo_b zb_sel_lo_b zb_sel_lo_b zb_sel_lo_b zb_sel_hi_b zb_sel_hi_b zb_sel_hi_b zb_sel_hi_b
+ zb_unsel_lo zb_unsel_lo zb_unsel_lo zb_unsel_lo zb_unsel_hi zb_unsel_hi zb_unsel_hi zb_unsel_hi
+ zb_unsel_lo_b zb_unsel_lo_b zb_unsel_lo_b zb_unsel_lo_b zb_unsel_hi_b zb_unsel_hi_b zb_unsel_hi_b zb_unsel_hi_b
+ csd_int2_core

* the quantizer in phase 1, its comparators held in precharge
xquant  ap an vrefp vrefm phi1 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 csd_quantizer

* ============================================================================
* DC paths of the frozen phase
* ============================================================================
* Each output feeds its own virtual ground through 1 MOhm and 1 TH, shifted
* down by vcm - vcmi, which closes the differential loop at DC. The
* inductor takes the path out of every AC sweep: a 1 GOhm path alone has its
* corner near 400 Hz and leaves about 0.05% on the branch gains at any
* frequency below the loop's bandwidth. With the inductor the resistor only
* sets the DC drop of the switch leakage that leaves each virtual ground,
* 11 mV at ss_cold through 1 GOhm, so it is 1 MOhm. In the transient the
* path carries its DC current.
bshiftp shiftp 0 v = v(ap) - v(vcm) + v(vcmi)
bshiftn shiftn 0 v = v(an) - v(vcm) + v(vcmi)
rpathp  shiftp pathp 1meg noisy=0
rpathn  shiftn pathn 1meg noisy=0
lpathp  pathp sump 1e12
lpathn  pathn sumn 1e12

* In a frozen phase the CMFB node touches only capacitors, so this bench
* path sets it from the output common mode at a gain of about 1000 around
* vbn. A higher cmc sinks more fold current and pulls both outputs down, so
* the error enters with a plus sign. The tanh keeps cmc within 0.4 V of vbn
* while the operating point is searched. The series 1 TH leaves the path
* open in AC and holds its current in the transient.
bcmfb   cmfb_src 0 v = v(vbn) + 0.4*tanh(2500*((v(ap) + v(an))/2 - v(vcm)))
rcmfb   cmfb_src cmfb_path 1g noisy=0
lcmfb   cmfb_path cmc 1e12

* KLU for speed, and a start near the expected levels, which takes an
* operating point from about 7 s of gmin stepping to 0.2 s at ss_cold and
* tt. Other corners and switch states may still fall back to gmin stepping.
.options klu
.nodeset v(ap)=0.9 v(an)=0.9 v(sump)=0.45 v(sumn)=0.45 v(cmc)=0.7

.control
set wr_singlescale
set wr_vecnames

* ============================================================================
* Operating point of the summing phase
* ============================================================================
op
let vsupply = v(vdd_src)
set supply = $&vsupply
let op_sump_v = v(sump) - v(vcmi)
let op_sumn_v = v(sumn) - v(vcmi)
let op_ap_v = v(ap) - v(vcm)
let op_an_v = v(an) - v(vcm)
let offset_v = v(sump) - v(sumn)
let cmc_v = v(cmc)
print op_sump_v op_sumn_v op_ap_v op_an_v offset_v cmc_v

* ============================================================================
* Branch sweeps
* ============================================================================
* X through the input switches, the physical transfer
alter @vvinp[acmag] = 0.5
alter @vvinn[acmag] = -0.5
ac dec 10 1 1g
let adiff = v(ap) - v(an)
let sdiff = v(sump) - v(sumn)
wrdata int2_x.dat adiff sdiff
destroy all
alter @vvinp[acmag] = 0
alter @vvinn[acmag] = 0

* x1 and DAC2 sweeps: phi1d open, phi2d closed. phi2d also closes the
* z^-1 sampling switches, which puts that array between A and the summing
* node beside the integrating array, so these sweeps give C/(C_int + C_z1)
* and the driver scales them by 1 + i2_z1. The z^-1 reference switches are
* open. Every left plate stays driven: a floating plate carries the signal
* of its neighbours' plates to its own top plate, which moved the DAC2 gain
* by 1% at ss_cold.
alter vphi1d dc = 0
alter vphi2d dc = $supply
alter vz1_sel_lo dc = 0
alter vz1_unsel_hi dc = 0

* x1 on its sampling switches, the input array on the references at
* mid-scale
alter vdac_sel_lo dc = $supply
alter vdac_unsel_hi dc = $supply
alter @vx1p[acmag] = 0.5
alter @vx1n[acmag] = -0.5
ac lin 1 1k 1k
let adiff = v(ap) - v(an)
let sdiff = v(sump) - v(sumn)
wrdata int2_x1.dat adiff sdiff
destroy all
alter @vx1p[acmag] = 0
alter @vx1n[acmag] = 0
alter vdac_sel_lo dc = 0
alter vdac_unsel_hi dc = 0

* Every reference sweep moves Vrefp by +1/2 and Vrefm by -1/2. Each array
* is swept all selected and then none selected, and half the difference is
* its gain, so that the residue of the arrays left at mid-scale and of the
* reference wiring cancels.
alter @vvrefp[acmag] = 0.5
alter @vvrefm[acmag] = -0.5

* DAC2 on its own reference switches while the plates sit on the summing
* node, a state the clocked circuit never has, through the same capacitors
alter vdac_sel_lo dc = $supply
alter vdac_sel_hi dc = $supply
ac lin 1 1k 1k
let adiff = v(ap) - v(an)
let sdiff = v(sump) - v(sumn)
wrdata int2_dac_sel.dat adiff sdiff
destroy all
alter vdac_sel_lo dc = 0
alter vdac_sel_hi dc = 0
alter vdac_unsel_lo dc = $supply
alter vdac_unsel_hi dc = $supply
ac lin 1 1k 1k
let adiff = v(ap) - v(an)
let sdiff = v(sump) - v(sumn)
wrdata int2_dac_unsel.dat adiff sdiff
destroy all
alter vdac_unsel_lo dc = 0
alter vdac_unsel_hi dc = 0
alter vphi1d dc = $supply
alter vphi2d dc = 0
alter vz1_sel_lo dc = $supply
alter vz1_unsel_hi dc = $supply

* z^-1
alter vz1_sel_hi dc = $supply
alter vz1_unsel_hi dc = 0
ac lin 1 1k 1k
let adiff = v(ap) - v(an)
let sdiff = v(sump) - v(sumn)
wrdata int2_z1_sel.dat adiff sdiff
destroy all
alter vz1_sel_lo dc = 0
alter vz1_sel_hi dc = 0
alter vz1_unsel_lo dc = $supply
alter vz1_unsel_hi dc = $supply
ac lin 1 1k 1k
let adiff = v(ap) - v(an)
let sdiff = v(sump) - v(sumn)
wrdata int2_z1_unsel.dat adiff sdiff
destroy all
alter vz1_sel_lo dc = $supply
alter vz1_unsel_lo dc = 0

* -z^-2 a, which transfers while par is low
alter vza_sel_hi dc = $supply
alter vza_unsel_hi dc = 0
ac lin 1 1k 1k
let adiff = v(ap) - v(an)
let sdiff = v(sump) - v(sumn)
wrdata int2_za_sel.dat adiff sdiff
destroy all
alter vza_sel_lo dc = 0
alter vza_sel_hi dc = 0
alter vza_unsel_lo dc = $supply
alter vza_unsel_hi dc = $supply
ac lin 1 1k 1k
let adiff = v(ap) - v(an)
let sdiff = v(sump) - v(sumn)
wrdata int2_za_unsel.dat adiff sdiff
destroy all

* -z^-2 b, par high: a idles and floats, b transfers
alter vza_unsel_lo dc = 0
alter vza_unsel_hi dc = 0
alter vphi1_npar dc = 0
alter vphi1_par dc = $supply
alter vzb_sel_lo dc = $supply
alter vzb_sel_hi dc = $supply
ac lin 1 1k 1k
let adiff = v(ap) - v(an)
let sdiff = v(sump) - v(sumn)
wrdata int2_zb_sel.dat adiff sdiff
destroy all
alter vzb_sel_lo dc = 0
alter vzb_sel_hi dc = 0
alter vzb_unsel_lo dc = $supply
alter vzb_unsel_hi dc = $supply
ac lin 1 1k 1k
let adiff = v(ap) - v(an)
let sdiff = v(sump) - v(sumn)
wrdata int2_zb_unsel.dat adiff sdiff
destroy all

* back to the summing phase of par low
alter vzb_unsel_lo dc = 0
alter vzb_unsel_hi dc = 0
alter vphi1_par dc = 0
alter vphi1_npar dc = $supply
alter vza_sel_lo dc = $supply
alter vza_unsel_hi dc = $supply
alter @vvrefp[acmag] = 0
alter @vvrefm[acmag] = 0

* ============================================================================
* Slew
* ============================================================================
* the 1 V step of X at 100 ns, through the input switches
save ap an
tran 0.5n 2.5u 0 1n
let adiff = v(ap) - v(an)
wrdata int2_step.dat adiff
.endc

.end
