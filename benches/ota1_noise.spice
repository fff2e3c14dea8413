coqui-sigma OTA1 noise in the first integrator
* ----------------------------------------------------------------------------
* ota1_noise.spice  OTA1 input-referred noise in the transfer phase
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.options sparse

xbias   iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* The DC values freeze the transfer phase for .op and .noise; the pulses
* clock the CMFB in the transient that finds its control voltage.
.param tclk = 3.90625u
vp1     p1_src 0 dc 0     pulse(0 {vdd} 0      2n 2n 1.898u {tclk})
rp1     p1_src p1 200
vp2     p2_src 0 dc {vdd} pulse(0 {vdd} 1.953u 2n 2n 1.898u {tclk})
rp2     p2_src p2 200
xinv1   p1 p1b vdd 0 csd_inv
xinv2   p2 p2b vdd 0 csd_inv

* ----------------------------------------------------------------------------
* Integrator in the transfer phase
* ----------------------------------------------------------------------------

* noise probe in series with the positive input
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

* ----------------------------------------------------------------------------
* Bias paths of the frozen phase
* ----------------------------------------------------------------------------

rvgp    vgp vcmi 1g noisy=0
rvgn    vgn vcmi 1g noisy=0

* The CMFB node also gets 1 GOhm from each output. The common-mode gain from
* that node is near 80 dB, so a resistor to a fixed level alone would need it
* to the microvolt. With the three resistors the DC loop is closed, and
* vcmfb = 3 vc - 2 vo puts the output at the transient's own level vo.
vcmfb   cmfb_src 0 dc 0.7
rcmfb   cmfb_src xota.cmc 1g noisy=0
rsenp   outp xota.cmc 1g noisy=0
rsenn   outn xota.cmc 1g noisy=0

.control

* CMFB control voltage from a clocked transient
op
let vstart = 3*v(vbn) - 2*v(vcm)
alter vcmfb dc = vstart
tran 10n 78u
meas tran vc avg v(xota.cmc) from=70.2u to=78u
meas tran vo avg v(outp) from=70.2u to=78u
let vset = 3*vc - 2*vo
alter vcmfb dc = vset

* operating point
op
let tail_vds = v(vdd) - v(xota.tail)
let source_vds = v(vdd) - v(xota.tailc)
let source_vdsat = abs(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let cascode_vdsat = abs(@m.xota.xtailc.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin = tail_vds - source_vdsat - cascode_vdsat
let source_margin = source_vds - source_vdsat
let pair_vds = v(xota.tail) - v(xota.foldn)
let pair_margin = pair_vds - abs(@m.xota.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let error_inp = abs(v(inp) - v(vcmi))
let error_inn = abs(v(vgn) - v(vcmi))
let error_outp = abs(v(outp) - v(vcm))
let error_outn = abs(v(outn) - v(vcm))
print v(inp) v(vgn) v(vcmi) v(outp) v(outn) v(vcm) v(xota.cmc) v(vbn)
print tail_vds tail_margin source_margin pair_vds pair_margin
if error_inp > 0.02 or error_inn > 0.02
  echo "Error: OTA1 input more than 20 mV from vcmi"
end
if error_outp > 0.02 or error_outn > 0.02
  echo "Error: OTA1 output more than 20 mV from vcm"
end

* noise, 1 Hz to 2 kHz
noise v(outp,outn) vprobe dec 20 1 2k
let vn_uvrms = inoise_total * 1e6
print vn_uvrms

.endc

.end
