* ----------------------------------------------------------------------------
* csd_ota1.spice  first-integrator folded-cascode OTA with SC CMFB
* ----------------------------------------------------------------------------

.subckt csd_ota1 inp inn outp outn senp senn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss

* tail and input pair
* The tail cascode runs at a third of the output cascodes' current per
* square, so that its lower |Vgs| leaves the tail source about 125 mV above
* saturation at ss_cold; at their density it had 80 mV.
xtail   tailc  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8   w=9.6   l=6    m=15 ad=2.784 as=2.784 pd=19.78 ps=19.78
xtailc  tail   vbpc   tailc  vdd  sky130_fd_pr__pfet_01v8   w=288   l=2    ad=83.52 as=83.52 pd=576.58 ps=576.58
xinp    foldn  inp    tail   tail sky130_fd_pr__pfet_01v8_lvt w=40    l=2    ad=11.6 as=11.6 pd=80.58 ps=80.58
xinn    foldp  inn    tail   tail sky130_fd_pr__pfet_01v8_lvt w=40    l=2    ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS sinks: per side two bias units and four quarter units on the CMFB
* node
* Units of the bias diode size are repeated, because the narrow-width effect
* makes a single wider device mirror about 15% high; the quarter unit is
* 1.25/16, its W set for that effect. A full unit on cmc put about 0.35 pF
* of gate on the node per side, and a short small device (1.25/4) doubled
* the OTA1 noise with its flicker noise (21 uV at ss_cold, 70 C). A quarter
* unit makes about a quarter of a unit's noise. Two quarter units on cmc
* let one mismatch sample at tt put the output common mode 20 mV from vcm,
* since the mirror error of the whole OTA falls on their small gm; four
* double that gm at the same gate area and noise as two on vbn and two on
* cmc.
xsinkp1 foldp  vbn    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp2 foldp  vbn    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmcp1  foldp  cmc    vss    vss  sky130_fd_pr__nfet_01v8   w=1.25  l=16   ad=0.363 as=0.363 pd=3.08 ps=3.08
xcmcp2  foldp  cmc    vss    vss  sky130_fd_pr__nfet_01v8   w=1.25  l=16   ad=0.363 as=0.363 pd=3.08 ps=3.08
xcmcp3  foldp  cmc    vss    vss  sky130_fd_pr__nfet_01v8   w=1.25  l=16   ad=0.363 as=0.363 pd=3.08 ps=3.08
xcmcp4  foldp  cmc    vss    vss  sky130_fd_pr__nfet_01v8   w=1.25  l=16   ad=0.363 as=0.363 pd=3.08 ps=3.08
xsinkn1 foldn  vbn    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn2 foldn  vbn    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmcn1  foldn  cmc    vss    vss  sky130_fd_pr__nfet_01v8   w=1.25  l=16   ad=0.363 as=0.363 pd=3.08 ps=3.08
xcmcn2  foldn  cmc    vss    vss  sky130_fd_pr__nfet_01v8   w=1.25  l=16   ad=0.363 as=0.363 pd=3.08 ps=3.08
xcmcn3  foldn  cmc    vss    vss  sky130_fd_pr__nfet_01v8   w=1.25  l=16   ad=0.363 as=0.363 pd=3.08 ps=3.08
xcmcn4  foldn  cmc    vss    vss  sky130_fd_pr__nfet_01v8   w=1.25  l=16   ad=0.363 as=0.363 pd=3.08 ps=3.08

* NMOS cascodes
xncp    outp   vbnc   foldp  vss  sky130_fd_pr__nfet_01v8   w=12    l=1    ad=3.48 as=3.48 pd=24.58 ps=24.58
xncn    outn   vbnc   foldn  vss  sky130_fd_pr__nfet_01v8   w=12    l=1    ad=3.48 as=3.48 pd=24.58 ps=24.58

* PMOS cascodes and sources
* 72 um as eight 9 um fingers, within about 1% of the bias diode's 9.6 um
* fingers per um
xpcp    outp   vbpc   topp   vdd  sky130_fd_pr__pfet_01v8   w=48    l=2    ad=13.92 as=13.92 pd=96.58 ps=96.58
xpcn    outn   vbpc   topn   vdd  sky130_fd_pr__pfet_01v8   w=48    l=2    ad=13.92 as=13.92 pd=96.58 ps=96.58
xpsp    topp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8   w=9     l=6    m=8  ad=2.61 as=2.61 pd=18.58 ps=18.58
xpsn    topn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8   w=9     l=6    m=8  ad=2.61 as=2.61 pd=18.58 ps=18.58

* CMFB sense and refresh capacitors, about 210 fF each: cmc carries about
* 1.14 pF (2 x 210 fF sense, about 720 fF of gate of the eight quarter
* units), so each pair is over a quarter of the node and a refresh moves
* about 420/1560 of the error
xcsp    senp   cmc    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsn    senn   cmc    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* CMFB refresh capacitors
xcrp    rtp    rbp    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcrn    rtn    rbn    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* refresh on p1
xs1     rtp    vcm    p1   p1b  vdd vss csd_tgate
xs2     rbp    vbn    p1   p1b  vdd vss csd_tgate
xs3     rtn    vcm    p1   p1b  vdd vss csd_tgate
xs4     rbn    vbn    p1   p1b  vdd vss csd_tgate

* share with the sense side on p2
xs5     rtp    senp   p2   p2b  vdd vss csd_tgate
xs6     rbp    cmc    p2   p2b  vdd vss csd_tgate
xs7     rtn    senn   p2   p2b  vdd vss csd_tgate
xs8     rbn    cmc    p2   p2b  vdd vss csd_tgate

* wire loads
cwoutp  outp   vss    5f
cwoutn  outn   vss    5f
cwcmc   cmc    vss    5f
.ends csd_ota1
