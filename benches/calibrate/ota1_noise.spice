calibrate_ota1_noise: OTA1 input-referred noise in the first integrator, transfer phase

* ----------------------------------------------------------------------------
* ota1_noise.spice  OTA1 noise fixture, transfer phase frozen
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.options sparse

xbias   iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias

* ============================================================================
* Phases
* ============================================================================
vp1     p1 0 dc 0
vp2     p2 0 dc {vdd}
xinv1   p1 p1b vdd 0 csd_inv
xinv2   p2 p2b vdd 0 csd_inv

* ============================================================================
* Integrator in the transfer phase
* ============================================================================
* The circuit is the sign-off noise bench's: the OTA with its arrays on
* ideal switches, and the probe in series with the positive input, so that
* the two refer the noise to the input alike.
vprobe  vgp inp dc 0 ac 1

xota    inp vgn outp outn outp outn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd 0 csd_ota1

* input array at mid-scale code
xcinp0  vrefp vgp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp1  vrefp vgp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp2  vrefp vgp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp3  vrefp vgp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp4  vrefm vgp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp5  vrefm vgp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp6  vrefm vgp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinp7  vrefm vgp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn0  vrefm vgn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn1  vrefm vgn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn2  vrefm vgn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn3  vrefm vgn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn4  vrefp vgn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn5  vrefp vgn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn6  vrefp vgn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcinn7  vrefp vgn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* integrating array
xcintp0 vgp   outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintp1 vgp   outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintp2 vgp   outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintp3 vgp   outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintp4 vgp   outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintp5 vgp   outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintp6 vgp   outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintp7 vgp   outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintn0 vgn   outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintn1 vgn   outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintn2 vgn   outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintn3 vgn   outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintn4 vgn   outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintn5 vgn   outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintn6 vgn   outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcintn7 vgn   outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* I2 x1 array as load
xcx1p0  outp  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1p1  outp  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1p2  outp  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1p3  outp  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1p4  outp  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1p5  outp  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1p6  outp  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1p7  outp  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1n0  outn  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1n1  outn  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1n2  outn  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1n3  outn  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1n4  outn  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1n5  outn  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1n6  outn  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1n7  outn  vcmi sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ============================================================================
* DC paths of the frozen phase
* ============================================================================
* Each output feeds the virtual ground of its own feedback array through
* 1 MOhm and 1 TH, shifted down by vcm - vcmi. The inductors keep both
* noiseless paths out of the noise analysis.
bshiftp shiftp 0 v = v(outn) - v(vcm) + v(vcmi)
bshiftn shiftn 0 v = v(outp) - v(vcm) + v(vcmi)
rpathp  shiftp pathp 1meg noisy=0
rpathn  shiftn pathn 1meg noisy=0
lpathp  pathp vgp 1e12
lpathn  pathn vgn 1e12

* CMFB node from the output common mode, a bench path as in the other
* fixtures: gain about 1000 around vbn, plus sign because a higher cmc
* pulls the outputs down
bcmfb   cmfb_src 0 v = v(vbn) + 0.4*tanh(2500*((v(outp) + v(outn))/2 - v(vcm)))
rcmfb   cmfb_src cmfb_path 1g noisy=0
lcmfb   cmfb_path xota.cmc 1e12

.nodeset v(outp)=0.9 v(outn)=0.9 v(vgp)=0.45 v(vgn)=0.45 v(xota.cmc)=0.7

.control
set wr_singlescale
set wr_vecnames

* ============================================================================
* Operating point
* ============================================================================
op
let op_vgp_v = v(inp) - v(vcmi)
let op_vgn_v = v(vgn) - v(vcmi)
let op_outp_v = v(outp) - v(vcm)
let op_outn_v = v(outn) - v(vcm)
print op_vgp_v op_vgn_v op_outp_v op_outn_v

* ============================================================================
* Noise
* ============================================================================
* 1 Hz to 2 kHz as the sign-off bench integrates it, then the spectrum up
* to 1 MHz for the white density
noise v(outp,outn) vprobe dec 20 1 2k
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
noise v(outp,outn) vprobe dec 10 1k 1meg
setplot noise3
wrdata ota1_noise.dat inoise_spectrum
.endc

.end
