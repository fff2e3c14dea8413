* ----------------------------------------------------------------------------
* csd_bias.spice  bias mirrors, cascode gates and input common mode
* ----------------------------------------------------------------------------

.subckt csd_bias iref vbn vbnc vbp vbpc vcmi vdd vss

* reference diode
* The gate is tied through a poly resistor because iref and vbn are separate ports;
* no DC current flows in it.
xnref   iref   vbn    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtie   iref   vbn    vss  sky130_fd_pr__res_high_po w=0.35 l=10

* mirrors, 1 uA each
xnm1    vbp    vbn    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xnm2    vbpc   vbn    vss    vss  sky130_fd_pr__nfet_01v8   w=4     l=16   ad=1.16 as=1.16 pd=8.58 ps=8.58
xpm3    vbnc   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8   w=9.6   l=6    m=5  ad=2.784 as=2.784 pd=19.78 ps=19.78
xpm4    vcmi   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8   w=9.6   l=6    m=5  ad=2.784 as=2.784 pd=19.78 ps=19.78

* PMOS source gate
* Every PMOS mirror device is made of 9.6 um fingers, as OTA2 is drawn. A
* 9.6 um finger carries about 8% more per um than one wide device, so a wide
* diode set the drawn OTA2 about 9% high and its output common mode about
* 60 mV above Vcm.
* The diode is cascoded like the OTA sources, so that their drain voltages match.
xpd     midd   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8   w=9.6   l=6    m=5  ad=2.784 as=2.784 pd=19.78 ps=19.78
xpdc    vbp    vbpc   midd   vdd  sky130_fd_pr__pfet_01v8   w=32    l=2    ad=9.28 as=9.28 pd=64.58 ps=64.58

* PMOS cascode gate, wide swing
xpca    midp   vbpc   vdd    vdd  sky130_fd_pr__pfet_01v8   w=6     l=6    ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcb    vbpc   vbpc   midp   vdd  sky130_fd_pr__pfet_01v8   w=32    l=2    ad=9.28 as=9.28 pd=64.58 ps=64.58

* NMOS cascode gate, wide swing
xnca    midn   vbnc   vss    vss  sky130_fd_pr__nfet_01v8   w=1.6   l=16   ad=0.464 as=0.464 pd=3.78 ps=3.78
xncb    vbnc   vbnc   midn   vss  sky130_fd_pr__nfet_01v8   w=16    l=2    ad=4.64 as=4.64 pd=32.58 ps=32.58

* input common mode
xrcmi0  vcmi   rc1    vss  sky130_fd_pr__res_high_po w=0.35 l=190
xrcmi1  rc1    vss    vss  sky130_fd_pr__res_high_po w=0.35 l=190

* decoupling
xccmi   vdd    vcmi   vdd    vdd  sky130_fd_pr__pfet_01v8   w=30    l=20   ad=8.7 as=8.7 pd=60.58 ps=60.58
xcbn    vss    vbn    vss    vss  sky130_fd_pr__nfet_01v8   w=10    l=10   ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends csd_bias
