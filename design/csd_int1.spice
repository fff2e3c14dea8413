* ----------------------------------------------------------------------------
* csd_int1.spice  first integrator with input and DAC1 array
* ----------------------------------------------------------------------------

.subckt csd_int1 vinp vinn x1p x1n fbp fbn
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d rst vdd vss

* ============================================================================
* OTA and integrating array
* ============================================================================
* p-side array sums into sump, the inverting input, so it raises x1p
xota sumn sump x1p x1n fbp fbn vcm vbn vbnc vbp vbpc phi1 phi1b phi2 phi2b vdd vss csd_ota1

xint_p0          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_p1          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_p2          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_p3          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_p4          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_p5          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_p6          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_p7          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_n0          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_n1          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_n2          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_n3          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_n4          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_n5          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_n6          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xint_n7          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reset: virtual grounds to Vcmi, the two outputs shorted together; the
* output common mode is left to the CMFB, which runs through reset
xrst_sp          sump         vcmi         rst            rstb           vdd vss csd_tgate
xrst_sn          sumn         vcmi         rst            rstb           vdd vss csd_tgate
xrst_o           x1p          x1n          rst            rstb           vdd vss csd_tgate

* ============================================================================
* Phase drivers
* ============================================================================
* complements
xinv_phi1        phi1           phi1b          vdd vss csd_inv
xinv_phi1d       phi1d          phi1db         vdd vss csd_inv
xinv_phi2        phi2           phi2b          vdd vss csd_inv
xinv_phi2d       phi2d          phi2db         vdd vss csd_inv
xinv_rst         rst            rstb           vdd vss csd_inv

* ============================================================================
* DAC gates
* ============================================================================
* phase 2 and sel0
xdac_nand0       phi2d          sel0_0       dac_sel_b0     vdd vss csd_nand2
xdac_inv0        dac_sel_b0     dac_sel0       vdd vss csd_inv
xdac_nor0        phi2db         sel0_0       dac_unsel0     vdd vss csd_nor2
xdac_invu0       dac_unsel0     dac_unsel_b0   vdd vss csd_inv
xdac_nand1       phi2d          sel0_1       dac_sel_b1     vdd vss csd_nand2
xdac_inv1        dac_sel_b1     dac_sel1       vdd vss csd_inv
xdac_nor1        phi2db         sel0_1       dac_unsel1     vdd vss csd_nor2
xdac_invu1       dac_unsel1     dac_unsel_b1   vdd vss csd_inv
xdac_nand2       phi2d          sel0_2       dac_sel_b2     vdd vss csd_nand2
xdac_inv2        dac_sel_b2     dac_sel2       vdd vss csd_inv
xdac_nor2        phi2db         sel0_2       dac_unsel2     vdd vss csd_nor2
xdac_invu2       dac_unsel2     dac_unsel_b2   vdd vss csd_inv
xdac_nand3       phi2d          sel0_3       dac_sel_b3     vdd vss csd_nand2
xdac_inv3        dac_sel_b3     dac_sel3       vdd vss csd_inv
xdac_nor3        phi2db         sel0_3       dac_unsel3     vdd vss csd_nor2
xdac_invu3       dac_unsel3     dac_unsel_b3   vdd vss csd_inv
xdac_nand4       phi2d          sel0_4       dac_sel_b4     vdd vss csd_nand2
xdac_inv4        dac_sel_b4     dac_sel4       vdd vss csd_inv
xdac_nor4        phi2db         sel0_4       dac_unsel4     vdd vss csd_nor2
xdac_invu4       dac_unsel4     dac_unsel_b4   vdd vss csd_inv
xdac_nand5       phi2d          sel0_5       dac_sel_b5     vdd vss csd_nand2
xdac_inv5        dac_sel_b5     dac_sel5       vdd vss csd_inv
xdac_nor5        phi2db         sel0_5       dac_unsel5     vdd vss csd_nor2
xdac_invu5       dac_unsel5     dac_unsel_b5   vdd vss csd_inv
xdac_nand6       phi2d          sel0_6       dac_sel_b6     vdd vss csd_nand2
xdac_inv6        dac_sel_b6     dac_sel6       vdd vss csd_inv
xdac_nor6        phi2db         sel0_6       dac_unsel6     vdd vss csd_nor2
xdac_invu6       dac_unsel6     dac_unsel_b6   vdd vss csd_inv
xdac_nand7       phi2d          sel0_7       dac_sel_b7     vdd vss csd_nand2
xdac_inv7        dac_sel_b7     dac_sel7       vdd vss csd_inv
xdac_nor7        phi2db         sel0_7       dac_unsel7     vdd vss csd_nor2
xdac_invu7       dac_unsel7     dac_unsel_b7   vdd vss csd_inv

* ============================================================================
* Input and DAC1 array
* ============================================================================
* samples X on phase 1, transfers D(sel0) on phase 2, straight
* reference switches are unit transmission gates (4 ns on a 200 fF unit)

* in units, p side
xin_p0           in_topp    in_p0      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sp0          vinp         in_p0        phi1d          phi1db         vdd vss csd_tgate
xin_rpp0         in_p0        vrefp        dac_sel0       dac_sel_b0     vdd vss csd_tgate
xin_rmp0         in_p0        vrefm        dac_unsel0     dac_unsel_b0   vdd vss csd_tgate
xin_p1           in_topp    in_p1      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sp1          vinp         in_p1        phi1d          phi1db         vdd vss csd_tgate
xin_rpp1         in_p1        vrefp        dac_sel1       dac_sel_b1     vdd vss csd_tgate
xin_rmp1         in_p1        vrefm        dac_unsel1     dac_unsel_b1   vdd vss csd_tgate
xin_p2           in_topp    in_p2      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sp2          vinp         in_p2        phi1d          phi1db         vdd vss csd_tgate
xin_rpp2         in_p2        vrefp        dac_sel2       dac_sel_b2     vdd vss csd_tgate
xin_rmp2         in_p2        vrefm        dac_unsel2     dac_unsel_b2   vdd vss csd_tgate
xin_p3           in_topp    in_p3      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sp3          vinp         in_p3        phi1d          phi1db         vdd vss csd_tgate
xin_rpp3         in_p3        vrefp        dac_sel3       dac_sel_b3     vdd vss csd_tgate
xin_rmp3         in_p3        vrefm        dac_unsel3     dac_unsel_b3   vdd vss csd_tgate
xin_p4           in_topp    in_p4      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sp4          vinp         in_p4        phi1d          phi1db         vdd vss csd_tgate
xin_rpp4         in_p4        vrefp        dac_sel4       dac_sel_b4     vdd vss csd_tgate
xin_rmp4         in_p4        vrefm        dac_unsel4     dac_unsel_b4   vdd vss csd_tgate
xin_p5           in_topp    in_p5      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sp5          vinp         in_p5        phi1d          phi1db         vdd vss csd_tgate
xin_rpp5         in_p5        vrefp        dac_sel5       dac_sel_b5     vdd vss csd_tgate
xin_rmp5         in_p5        vrefm        dac_unsel5     dac_unsel_b5   vdd vss csd_tgate
xin_p6           in_topp    in_p6      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sp6          vinp         in_p6        phi1d          phi1db         vdd vss csd_tgate
xin_rpp6         in_p6        vrefp        dac_sel6       dac_sel_b6     vdd vss csd_tgate
xin_rmp6         in_p6        vrefm        dac_unsel6     dac_unsel_b6   vdd vss csd_tgate
xin_p7           in_topp    in_p7      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sp7          vinp         in_p7        phi1d          phi1db         vdd vss csd_tgate
xin_rpp7         in_p7        vrefp        dac_sel7       dac_sel_b7     vdd vss csd_tgate
xin_rmp7         in_p7        vrefm        dac_unsel7     dac_unsel_b7   vdd vss csd_tgate

* in units, n side
xin_n0           in_topn    in_n0      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sn0          vinn         in_n0        phi1d          phi1db         vdd vss csd_tgate
xin_rpn0         in_n0        vrefp        dac_unsel0     dac_unsel_b0   vdd vss csd_tgate
xin_rmn0         in_n0        vrefm        dac_sel0       dac_sel_b0     vdd vss csd_tgate
xin_n1           in_topn    in_n1      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sn1          vinn         in_n1        phi1d          phi1db         vdd vss csd_tgate
xin_rpn1         in_n1        vrefp        dac_unsel1     dac_unsel_b1   vdd vss csd_tgate
xin_rmn1         in_n1        vrefm        dac_sel1       dac_sel_b1     vdd vss csd_tgate
xin_n2           in_topn    in_n2      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sn2          vinn         in_n2        phi1d          phi1db         vdd vss csd_tgate
xin_rpn2         in_n2        vrefp        dac_unsel2     dac_unsel_b2   vdd vss csd_tgate
xin_rmn2         in_n2        vrefm        dac_sel2       dac_sel_b2     vdd vss csd_tgate
xin_n3           in_topn    in_n3      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sn3          vinn         in_n3        phi1d          phi1db         vdd vss csd_tgate
xin_rpn3         in_n3        vrefp        dac_unsel3     dac_unsel_b3   vdd vss csd_tgate
xin_rmn3         in_n3        vrefm        dac_sel3       dac_sel_b3     vdd vss csd_tgate
xin_n4           in_topn    in_n4      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sn4          vinn         in_n4        phi1d          phi1db         vdd vss csd_tgate
xin_rpn4         in_n4        vrefp        dac_unsel4     dac_unsel_b4   vdd vss csd_tgate
xin_rmn4         in_n4        vrefm        dac_sel4       dac_sel_b4     vdd vss csd_tgate
xin_n5           in_topn    in_n5      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sn5          vinn         in_n5        phi1d          phi1db         vdd vss csd_tgate
xin_rpn5         in_n5        vrefp        dac_unsel5     dac_unsel_b5   vdd vss csd_tgate
xin_rmn5         in_n5        vrefm        dac_sel5       dac_sel_b5     vdd vss csd_tgate
xin_n6           in_topn    in_n6      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sn6          vinn         in_n6        phi1d          phi1db         vdd vss csd_tgate
xin_rpn6         in_n6        vrefp        dac_unsel6     dac_unsel_b6   vdd vss csd_tgate
xin_rmn6         in_n6        vrefm        dac_sel6       dac_sel_b6     vdd vss csd_tgate
xin_n7           in_topn    in_n7      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xin_sn7          vinn         in_n7        phi1d          phi1db         vdd vss csd_tgate
xin_rpn7         in_n7        vrefp        dac_unsel7     dac_unsel_b7   vdd vss csd_tgate
xin_rmn7         in_n7        vrefm        dac_sel7       dac_sel_b7     vdd vss csd_tgate

* top plates carry 1.6 pF, so each has two switches in parallel
xin_vp           vcmi         in_topp      phi1           phi1b          vdd vss csd_tgate
xin_vn           vcmi         in_topn      phi1           phi1b          vdd vss csd_tgate
xin_gp           sump         in_topp      phi2           phi2b          vdd vss csd_tgate
xin_gn           sumn         in_topn      phi2           phi2b          vdd vss csd_tgate
xin_vp2          vcmi         in_topp      phi1           phi1b          vdd vss csd_tgate
xin_vn2          vcmi         in_topn      phi1           phi1b          vdd vss csd_tgate
xin_gp2          sump         in_topp      phi2           phi2b          vdd vss csd_tgate
xin_gn2          sumn         in_topn      phi2           phi2b          vdd vss csd_tgate

* ============================================================================
* Estimated wire loads
* ============================================================================
* summing nodes and outputs
cw_sump          sump           vss    10f
cw_sumn          sumn           vss    10f
cw_x1p           x1p            vss    5f
cw_x1n           x1n            vss    5f

* plates
cw_in_tp         in_topp        vss    5f
cw_in_tn         in_topn        vss    5f
cw_in_p0         in_p0          vss    2f
cw_in_p1         in_p1          vss    2f
cw_in_p2         in_p2          vss    2f
cw_in_p3         in_p3          vss    2f
cw_in_p4         in_p4          vss    2f
cw_in_p5         in_p5          vss    2f
cw_in_p6         in_p6          vss    2f
cw_in_p7         in_p7          vss    2f
cw_in_n0         in_n0          vss    2f
cw_in_n1         in_n1          vss    2f
cw_in_n2         in_n2          vss    2f
cw_in_n3         in_n3          vss    2f
cw_in_n4         in_n4          vss    2f
cw_in_n5         in_n5          vss    2f
cw_in_n6         in_n6          vss    2f
cw_in_n7         in_n7          vss    2f

* long control nets
cw_phi1          phi1           vss    5f
cw_phi1b         phi1b          vss    5f
cw_phi1d         phi1d          vss    5f
cw_phi1db        phi1db         vss    5f
cw_phi2          phi2           vss    5f
cw_phi2b         phi2b          vss    5f
cw_phi2d         phi2d          vss    5f
cw_phi2db        phi2db         vss    5f
cw_rst           rst            vss    5f
cw_rstb          rstb           vss    5f

.ends csd_int1
