* ----------------------------------------------------------------------------
* csd_ota2.spice  shared-integrator folded-cascode OTA with SC CMFB
* ----------------------------------------------------------------------------

.subckt csd_ota2 inp inn outp outn senp senn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss

* tail and input pair
xtail   tailc  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8   w=115.2 l=6    ad=33.408 as=33.408 pd=230.98 ps=230.98
xtailc  tail   vbpc   tailc  vdd  sky130_fd_pr__pfet_01v8   w=76.8  l=2    ad=22.272 as=22.272 pd=154.18 ps=154.18
xinp    foldn  inp    tail   tail sky130_fd_pr__pfet_01v8_lvt w=48    l=0.8  ad=13.92 as=13.92 pd=96.58 ps=96.58
xinn    foldp  inn    tail   tail sky130_fd_pr__pfet_01v8_lvt w=48    l=0.8  ad=13.92 as=13.92 pd=96.58 ps=96.58

* NMOS sinks, part on the CMFB node
* Units of the bias diode size are repeated, because the narrow-width effect
* makes a single wider device mirror about 15% high.
xsinkp1 foldp  vbn    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp2 foldp  cmc    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn1 foldn  vbn    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn2 foldn  cmc    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes
xncp    outp   vbnc   foldp  vss  sky130_fd_pr__nfet_01v8   w=12.8  l=2    ad=3.712 as=3.712 pd=26.18 ps=26.18
xncn    outn   vbnc   foldn  vss  sky130_fd_pr__nfet_01v8   w=12.8  l=2    ad=3.712 as=3.712 pd=26.18 ps=26.18

* PMOS cascodes and sources
xpcp    outp   vbpc   topp   vdd  sky130_fd_pr__pfet_01v8   w=25.6  l=2    ad=7.424 as=7.424 pd=51.78 ps=51.78
xpcn    outn   vbpc   topn   vdd  sky130_fd_pr__pfet_01v8   w=25.6  l=2    ad=7.424 as=7.424 pd=51.78 ps=51.78
xpsp    topp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8   w=38.4  l=6    ad=11.136 as=11.136 pd=77.38 ps=77.38
xpsn    topn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8   w=38.4  l=6    ad=11.136 as=11.136 pd=77.38 ps=77.38

* CMFB sense capacitors
xcsp    senp   cmc    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn    senn   cmc    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* CMFB refresh capacitors
xcrp    rtp    rbp    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrn    rtn    rbn    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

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
.ends csd_ota2
