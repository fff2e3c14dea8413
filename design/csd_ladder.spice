* ----------------------------------------------------------------------------
* csd_ladder.spice  16-segment reference ladder for the quantizer
* ----------------------------------------------------------------------------

.subckt csd_ladder vrefp vrefm r1 r3 r5 r7 r9 r11 r13 r15 vss

* ============================================================================
* Segments
* ============================================================================

* 20 kOhm each, 320 kOhm in all, 1.41 um wide for matching
xseg0  vrefm r1    vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg1  r1    r2    vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg2  r2    r3    vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg3  r3    r4    vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg4  r4    r5    vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg5  r5    r6    vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg6  r6    r7    vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg7  r7    r8    vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg8  r8    r9    vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg9  r9    r10   vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg10 r10   r11   vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg11 r11   r12   vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg12 r12   r13   vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg13 r13   r14   vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg14 r14   r15   vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xseg15 r15   vrefp vss sky130_fd_pr__res_high_po w=1.41 l=85.6

* ============================================================================
* Tap decoupling
* ============================================================================

* 0.2 pF on each odd tap, which carries two comparator gates. csd_quantizer
* puts four times as much on each signal input, which carries eight, so that
* kickback moves both input pairs of a comparator alike.
xdec1  r1   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec3  r3   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec5  r5   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec7  r7   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec9  r9   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec11 r11  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec13 r13  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec15 r15  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends csd_ladder
