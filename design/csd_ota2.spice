* ----------------------------------------------------------------------------
* csd_ota2.spice  shared-integrator folded-cascode OTA with SC CMFB
* ----------------------------------------------------------------------------

.subckt csd_ota2 inp inn outp outn senp senn cmc vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss

* tail and input pair
* 4.8 uA tail and 1.6 uA folds. Every device is written as the fingers that
* csd_int2_core draws, and the bias cell's PMOS diode has the same 9.6 um
* fingers, so the drawn currents are the schematic's. The 0.5 V step settles
* to 0.00018% at tt on this schematic (int2_settle), and settled to 0.0116%
* at ss_cold with the first cut's single wide devices, but not on the
* extracted core, whose output wiring doubles the time constant.
* Open: at the swing ends A = +-1.125 V (ap at 1.46 V, an at 0.34 V) the DC
* gain of the first cut's single wide devices fell to about 56, 59 and 46 dB
* at tt, ss_cold and ff_hot (a DC sweep with an ideal CMFB, schematic)
* against the 60 dB budget: the NMOS cascode is left with under 0.1 V above
* a fold node near 0.26 V, and at ss_cold the
* PMOS cascode with about 0.09 V. Widening the bias's wide-swing devices
* (xpca, xnca) lifts the swing-end gain to about 62 dB at tt but costs the
* mid-swing gain (68 dB against 70) and leaves 57 dB at ff_hot; the sinks
* run near strong inversion (4/16 at 1 uA), which sets the bottom headroom.
xtail   tailc  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=9.6    l=6    m=24 ad=2.784 as=2.784 pd=19.78 ps=19.78
xtailc  tail   vbpc   tailc  vdd  sky130_fd_pr__pfet_01v8    w=9.6    l=2    m=16 ad=2.784 as=2.784 pd=19.78 ps=19.78
xinp    foldn  inp    tail   tail sky130_fd_pr__pfet_01v8_lvt w=6      l=0.8  m=8  ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn    foldp  inn    tail   tail sky130_fd_pr__pfet_01v8_lvt w=6      l=0.8  m=8  ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS sinks: three bias units and one small control device a side
* Units of the bias diode size are repeated, because the narrow-width effect
* makes a single wider device mirror about 15% high.
xsinkp1 foldp  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp2 foldp  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkp3 foldp  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn1 foldn  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn2 foldn  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkn3 foldn  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=4      l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB control devices, one a side on cmc
* A fourth 4/16 unit on cmc put about 0.35 pF of gate on the node per side,
* so 50 fF of sense capacitor moved only about 6% of the error a refresh.
* 1.25/4 carries one unit's current at cmc = vbn within about 10% over the
* corners (weak inversion, about the same gm as the unit) with 5 um2 of gate.
xcmcp   foldp  cmc    vss    vss  sky130_fd_pr__nfet_01v8    w=1.25   l=4    ad=0.363 as=0.363 pd=3.08 ps=3.08
xcmcn   foldn  cmc    vss    vss  sky130_fd_pr__nfet_01v8    w=1.25   l=4    ad=0.363 as=0.363 pd=3.08 ps=3.08

* NMOS cascodes
xncp    outp   vbnc   foldp  vss  sky130_fd_pr__nfet_01v8    w=6.4    l=2    m=4  ad=1.856 as=1.856 pd=13.38 ps=13.38
xncn    outn   vbnc   foldn  vss  sky130_fd_pr__nfet_01v8    w=6.4    l=2    m=4  ad=1.856 as=1.856 pd=13.38 ps=13.38

* PMOS cascodes and 1.6 uA sources
xpcp    outp   vbpc   topp   vdd  sky130_fd_pr__pfet_01v8    w=6.4    l=2    m=8  ad=1.856 as=1.856 pd=13.38 ps=13.38
xpcn    outn   vbpc   topn   vdd  sky130_fd_pr__pfet_01v8    w=6.4    l=2    m=8  ad=1.856 as=1.856 pd=13.38 ps=13.38
xpsp    topp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=9.6    l=6    m=8  ad=2.784 as=2.784 pd=19.78 ps=19.78
xpsn    topn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=9.6    l=6    m=8  ad=2.784 as=2.784 pd=19.78 ps=19.78

* CMFB sense and refresh capacitors, 50 fF each: cmc carries about 160 fF
* (2 x 50 fF sense, about 60 fF of gate), so each pair is over a quarter of
* the node and a refresh moves about 100/260 of the remaining error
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

* No wire loads here: csd_ota2 is drawn inside csd_int2_core, whose
* extraction carries them.
.ends csd_ota2
