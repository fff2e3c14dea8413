* ----------------------------------------------------------------------------
* csd_ota2.spice  shared-integrator folded-cascode OTA with SC CMFB
* ----------------------------------------------------------------------------

.subckt csd_ota2 inp inn outp outn senp senn cmc vcm vbn vbnc vbp vbpc p1 p1b p2 p2b vdd vss

* tail and input pair
* 4.8 uA tail and 1.6 uA folds. Every device is written as the fingers that
* csd_int2_core draws, and the bias cell's PMOS diode has the same 9.6 um
* fingers, so the drawn currents are the schematic's. The tail is 24 diode
* fingers and its cascode 16, and the low-threshold pair keeps the tail in
* saturation at Vcmi near 0.4 V.
* vbn and vbnc are no longer used inside. The ports stay so that
* csd_int2_core and the decks keep their port lists.
xtail   tailc  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=9.6    l=6    m=24 ad=2.784 as=2.784 pd=19.78 ps=19.78
xtailc  tail   vbpc   tailc  vdd  sky130_fd_pr__pfet_01v8    w=9.6    l=2    m=16 ad=2.784 as=2.784 pd=19.78 ps=19.78
xinp    foldn  inp    tail   tail sky130_fd_pr__pfet_01v8_lvt w=6      l=0.8  m=8  ad=1.74 as=1.74 pd=12.58 ps=12.58
xinn    foldp  inn    tail   tail sky130_fd_pr__pfet_01v8_lvt w=6      l=0.8  m=8  ad=1.74 as=1.74 pd=12.58 ps=12.58

* sink bias, a leg of its own
* The sinks run at 1 uA a square, a quarter of the bias cell's 4/16 diode,
* so that their vdsat leaves the fold node room to fall. vbn cannot bias
* them, because the same W/L on the same gate gives the same density.
* The diode is a copy of one fold side (three sink units and a control
* device) fed with that side's 4 uA, so the folds balance at cmc = vbs,
* where the CMFB refresh puts cmc. A 2/2 control device beside a 1 uA unit
* diode ran cmc 34 to 46 mV above vbs, since the short device carries far
* less than its W/L.
xbsrc   bsrc   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=9.6    l=6    m=20 ad=2.784 as=2.784 pd=19.78 ps=19.78
xbcas   vbs    vbpc   bsrc   vdd  sky130_fd_pr__pfet_01v8    w=6.4    l=2    m=20 ad=1.856 as=1.856 pd=13.38 ps=13.38
xbdio1  vbs    vbs    vss    vss  sky130_fd_pr__nfet_01v8    w=8      l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xbdio2  vbs    vbs    vss    vss  sky130_fd_pr__nfet_01v8    w=8      l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xbdio3  vbs    vbs    vss    vss  sky130_fd_pr__nfet_01v8    w=8      l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xbdioc  vbs    vbs    vss    vss  sky130_fd_pr__nfet_01v8    w=2      l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS sinks: three 8/8 units a side, 64 um2 each like the former 4/16
xsinkp1 foldp  vbs    vss    vss  sky130_fd_pr__nfet_01v8    w=8      l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkp2 foldp  vbs    vss    vss  sky130_fd_pr__nfet_01v8    w=8      l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkp3 foldp  vbs    vss    vss  sky130_fd_pr__nfet_01v8    w=8      l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkn1 foldn  vbs    vss    vss  sky130_fd_pr__nfet_01v8    w=8      l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkn2 foldn  vbs    vss    vss  sky130_fd_pr__nfet_01v8    w=8      l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58
xsinkn3 foldn  vbs    vss    vss  sky130_fd_pr__nfet_01v8    w=8      l=8    ad=2.32 as=2.32 pd=16.58 ps=16.58

* CMFB control devices, one a side on cmc
* 2/2 keeps cmc light for the sense capacitors (4 um2 of gate).
xcmcp   foldp  cmc    vss    vss  sky130_fd_pr__nfet_01v8    w=2      l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmcn   foldn  cmc    vss    vss  sky130_fd_pr__nfet_01v8    w=2      l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode gate, wide swing, a leg of its own
* The bias cell's vbnc put the fold node near 0.28 V at ff_hot, which left
* the cascode about 10 mV above saturation at an = 0.34 V. This leg puts the
* fold node near 0.17 V at tt and 0.19 V at ff_hot, which the 1 uA-a-square
* sinks allow, and leaves vbnc as it is for OTA1. xgdio has the cascodes'
* density at 0.8 uA, and the 2.4/16 device under it sets the fold level.
xgsrc   gsrc   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=9.6    l=6    m=4  ad=2.784 as=2.784 pd=19.78 ps=19.78
xgcas   vbc    vbpc   gsrc   vdd  sky130_fd_pr__pfet_01v8    w=6.4    l=2    m=4  ad=1.856 as=1.856 pd=13.38 ps=13.38
xgdio   vbc    vbc    gmid   vss  sky130_fd_pr__nfet_01v8    w=6.4    l=4    m=2  ad=1.856 as=1.856 pd=13.38 ps=13.38
xgtri   gmid   vbc    vss    vss  sky130_fd_pr__nfet_01v8    w=2.4    l=16   ad=0.696 as=0.696 pd=5.38 ps=5.38

* NMOS cascodes
* L = 4 for output resistance, 74 dB at mid-swing at tt against 71 dB with
* L = 2.
xncp    outp   vbc    foldp  vss  sky130_fd_pr__nfet_01v8    w=6.4    l=4    m=4  ad=1.856 as=1.856 pd=13.38 ps=13.38
xncn    outn   vbc    foldn  vss  sky130_fd_pr__nfet_01v8    w=6.4    l=4    m=4  ad=1.856 as=1.856 pd=13.38 ps=13.38

* PMOS cascodes and 1.6 uA sources
* Eight diode fingers a side. The cascodes run in weak inversion, because
* ap = 1.46 V leaves about 0.24 V for both devices at ss_cold.
xpcp    outp   vbpc   topp   vdd  sky130_fd_pr__pfet_01v8    w=6.4    l=2    m=8  ad=1.856 as=1.856 pd=13.38 ps=13.38
xpcn    outn   vbpc   topn   vdd  sky130_fd_pr__pfet_01v8    w=6.4    l=2    m=8  ad=1.856 as=1.856 pd=13.38 ps=13.38
xpsp    topp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=9.6    l=6    m=8  ad=2.784 as=2.784 pd=19.78 ps=19.78
xpsn    topn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8    w=9.6    l=6    m=8  ad=2.784 as=2.784 pd=19.78 ps=19.78

* CMFB sense capacitors, 50 fF each
xcsp    senp   cmc    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn    senn   cmc    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* CMFB refresh capacitors, two sets that refresh and share on opposite phases
* With one set sharing on p2 only, its switches left their charge on cmc at
* the end of p2 and not at the end of p1, and the output common mode stepped
* 14 mV between the phases at tt. Two sets see the same edges in both phases.
xcrp    rtp    rbp    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrn    rtn    rbn    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrp2   rtp2   rbp2   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrn2   rtn2   rbn2   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* first set, refresh on p1
xs1     rtp    vcm    p1   p1b  vdd vss csd_tgate
xs2     rbp    vbs    p1   p1b  vdd vss csd_tgate
xs3     rtn    vcm    p1   p1b  vdd vss csd_tgate
xs4     rbn    vbs    p1   p1b  vdd vss csd_tgate

* first set, share with the sense side on p2
xs5     rtp    senp   p2   p2b  vdd vss csd_tgate
xs6     rbp    cmc    p2   p2b  vdd vss csd_tgate
xs7     rtn    senn   p2   p2b  vdd vss csd_tgate
xs8     rbn    cmc    p2   p2b  vdd vss csd_tgate

* second set, refresh on p2
xs9     rtp2   vcm    p2   p2b  vdd vss csd_tgate
xs10    rbp2   vbs    p2   p2b  vdd vss csd_tgate
xs11    rtn2   vcm    p2   p2b  vdd vss csd_tgate
xs12    rbn2   vbs    p2   p2b  vdd vss csd_tgate

* second set, share with the sense side on p1
xs13    rtp2   senp   p1   p1b  vdd vss csd_tgate
xs14    rbp2   cmc    p1   p1b  vdd vss csd_tgate
xs15    rtn2   senn   p1   p1b  vdd vss csd_tgate
xs16    rbn2   cmc    p1   p1b  vdd vss csd_tgate

* No wire loads here: csd_ota2 is drawn inside csd_int2_core, whose
* extraction carries them.
.ends csd_ota2
