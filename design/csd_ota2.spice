* ----------------------------------------------------------------------------
* csd_ota2.spice  shared-integrator folded-cascode OTA with SC CMFB
* ----------------------------------------------------------------------------

.subckt csd_ota2 inp inn outp outn senp senn vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss

* tail and input pair
* 4.8 uA tail and 1.6 uA folds, for 0.05% settling in 1.7 us at ss_cold
xtail   tailc  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=230.4  l=6    ad=66.816 as=66.816 pd=461.38 ps=461.38
xtailc  tail   vbpc   tailc  vdd  sky130_fd_pr__pfet_01v8    w=153.6  l=2    ad=44.544 as=44.544 pd=307.78 ps=307.78
xinp    foldn  inp    tail   tail sky130_fd_pr__pfet_01v8_lvt w=48     l=0.8  ad=13.92 as=13.92 pd=96.58 ps=96.58
xinn    foldp  inn    tail   tail sky130_fd_pr__pfet_01v8_lvt w=48     l=0.8  ad=13.92 as=13.92 pd=96.58 ps=96.58

* NMOS sinks, one unit in four on the CMFB node
* Units of the bias diode size are repeated, because the narrow-width effect
* makes a single wider device mirror about 15% high.
xsinkp1 foldp  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp2 foldp  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp3 foldp  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp4 foldp  cmc    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn1 foldn  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn2 foldn  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn3 foldn  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn4 foldn  cmc    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes, at the bias diode's density
xncp    outp   vbnc   foldp  vss  sky130_fd_pr__nfet_01v8    w=25.6   l=2    ad=7.424 as=7.424 pd=51.78 ps=51.78
xncn    outn   vbnc   foldn  vss  sky130_fd_pr__nfet_01v8    w=25.6   l=2    ad=7.424 as=7.424 pd=51.78 ps=51.78

* PMOS cascodes and 1.6 uA sources, at the bias diode's density
xpcp    outp   vbpc   topp   vdd  sky130_fd_pr__pfet_01v8    w=51.2   l=2    ad=14.848 as=14.848 pd=102.98 ps=102.98
xpcn    outn   vbpc   topn   vdd  sky130_fd_pr__pfet_01v8    w=51.2   l=2    ad=14.848 as=14.848 pd=102.98 ps=102.98
xpsp    topp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=76.8   l=6    ad=22.272 as=22.272 pd=154.18 ps=154.18
xpsn    topn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=76.8   l=6    ad=22.272 as=22.272 pd=154.18 ps=154.18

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
