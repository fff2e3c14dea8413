* ----------------------------------------------------------------------------
* csd_int2_core.spice  drawn core of the second integrator
* ----------------------------------------------------------------------------

* The references, bias and supplies come before the switch controls, because
* ngspice 45 renames a node past the 100th of a subcircuit call when it shares
* its name with a .param, and the decks set .param vdd.
.subckt csd_int2_core x1p x1n vinp vinn ap an fbp fbn sump sumn cmc
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc vdd vss
+ phi1 phi1b phi2 phi2b phi1d phi1db phi2d phi2db rst rstb
+ phi2_par phi2_par_b phi2_npar phi2_npar_b phi1_par phi1_par_b phi1_npar
+ phi1_npar_b phi2d_par phi2d_par_b phi2d_npar phi2d_npar_b
+ dac_sel0 dac_sel1 dac_sel2 dac_sel3 dac_sel4 dac_sel5 dac_sel6 dac_sel7
+ dac_sel_b0 dac_sel_b1 dac_sel_b2 dac_sel_b3 dac_sel_b4 dac_sel_b5 dac_sel_b6
+ dac_sel_b7 dac_unsel0 dac_unsel1 dac_unsel2 dac_unsel3 dac_unsel4 dac_unsel5
+ dac_unsel6 dac_unsel7 dac_unsel_b0 dac_unsel_b1 dac_unsel_b2 dac_unsel_b3
+ dac_unsel_b4 dac_unsel_b5 dac_unsel_b6 dac_unsel_b7
+ z1_sel0 z1_sel1 z1_sel2 z1_sel3 z1_sel4 z1_sel5 z1_sel6 z1_sel7 z1_sel_b0
+ z1_sel_b1 z1_sel_b2 z1_sel_b3 z1_sel_b4 z1_sel_b5 z1_sel_b6 z1_sel_b7
+ z1_unsel0 z1_unsel1 z1_unsel2 z1_unsel3 z1_unsel4 z1_unsel5 z1_unsel6
+ z1_unsel7 z1_unsel_b0 z1_unsel_b1 z1_unsel_b2 z1_unsel_b3 z1_unsel_b4
+ z1_unsel_b5 z1_unsel_b6 z1_unsel_b7
+ za_sel0 za_sel1 za_sel2 za_sel3 za_sel4 za_sel5 za_sel6 za_sel7 za_sel_b0
+ za_sel_b1 za_sel_b2 za_sel_b3 za_sel_b4 za_sel_b5 za_sel_b6 za_sel_b7
+ za_unsel0 za_unsel1 za_unsel2 za_unsel3 za_unsel4 za_unsel5 za_unsel6
+ za_unsel7 za_unsel_b0 za_unsel_b1 za_unsel_b2 za_unsel_b3 za_unsel_b4
+ za_unsel_b5 za_unsel_b6 za_unsel_b7
+ zb_sel0 zb_sel1 zb_sel2 zb_sel3 zb_sel4 zb_sel5 zb_sel6 zb_sel7 zb_sel_b0
+ zb_sel_b1 zb_sel_b2 zb_sel_b3 zb_sel_b4 zb_sel_b5 zb_sel_b6 zb_sel_b7
+ zb_unsel0 zb_unsel1 zb_unsel2 zb_unsel3 zb_unsel4 zb_unsel5 zb_unsel6
+ zb_unsel7 zb_unsel_b0 zb_unsel_b1 zb_unsel_b2 zb_unsel_b3 zb_unsel_b4
+ zb_unsel_b5 zb_unsel_b6 zb_unsel_b7

* ============================================================================
* OTA and integrating array
* ============================================================================
* p-side arrays sum into sump, the inverting input, so they raise ap
xota sumn sump ap an fbp fbn cmc vcm vbn vbnc vbp vbpc phi1 phi1b phi2 phi2b vdd vss csd_ota2

xint_p0          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_p1          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_p2          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_p3          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_p4          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_p5          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_p6          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_p7          sump       fbp        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_n0          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_n1          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_n2          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_n3          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_n4          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_n5          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_n6          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xint_n7          sumn       fbn        sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* reset: virtual grounds to Vcmi, the two outputs shorted together; the
* output common mode is left to the CMFB, which runs through reset
xrst_sp          sump         vcmi         rst            rstb           vdd vss csd_tgate
xrst_sn          sumn         vcmi         rst            rstb           vdd vss csd_tgate
xrst_o           ap           an           rst            rstb           vdd vss csd_tgate

* ============================================================================
* x1 array
* ============================================================================
* samples x1 on phase 2, transfers Vcm on phase 1, straight; one switch
* pair per unit
* x1 units, p side
xx1_p0            x1_topp      x1_p0        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sp0          x1p          x1_p0        phi2d          phi2db         vdd vss csd_tgate
xx1_cp0          vcm          x1_p0        phi1d          phi1db         vdd vss csd_tgate
xx1_p1            x1_topp      x1_p1        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sp1          x1p          x1_p1        phi2d          phi2db         vdd vss csd_tgate
xx1_cp1          vcm          x1_p1        phi1d          phi1db         vdd vss csd_tgate
xx1_p2            x1_topp      x1_p2        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sp2          x1p          x1_p2        phi2d          phi2db         vdd vss csd_tgate
xx1_cp2          vcm          x1_p2        phi1d          phi1db         vdd vss csd_tgate
xx1_p3            x1_topp      x1_p3        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sp3          x1p          x1_p3        phi2d          phi2db         vdd vss csd_tgate
xx1_cp3          vcm          x1_p3        phi1d          phi1db         vdd vss csd_tgate
xx1_p4            x1_topp      x1_p4        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sp4          x1p          x1_p4        phi2d          phi2db         vdd vss csd_tgate
xx1_cp4          vcm          x1_p4        phi1d          phi1db         vdd vss csd_tgate
xx1_p5            x1_topp      x1_p5        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sp5          x1p          x1_p5        phi2d          phi2db         vdd vss csd_tgate
xx1_cp5          vcm          x1_p5        phi1d          phi1db         vdd vss csd_tgate
xx1_p6            x1_topp      x1_p6        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sp6          x1p          x1_p6        phi2d          phi2db         vdd vss csd_tgate
xx1_cp6          vcm          x1_p6        phi1d          phi1db         vdd vss csd_tgate
xx1_p7            x1_topp      x1_p7        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sp7          x1p          x1_p7        phi2d          phi2db         vdd vss csd_tgate
xx1_cp7          vcm          x1_p7        phi1d          phi1db         vdd vss csd_tgate

* x1 units, n side
xx1_n0            x1_topn      x1_n0        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sn0          x1n          x1_n0        phi2d          phi2db         vdd vss csd_tgate
xx1_cn0          vcm          x1_n0        phi1d          phi1db         vdd vss csd_tgate
xx1_n1            x1_topn      x1_n1        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sn1          x1n          x1_n1        phi2d          phi2db         vdd vss csd_tgate
xx1_cn1          vcm          x1_n1        phi1d          phi1db         vdd vss csd_tgate
xx1_n2            x1_topn      x1_n2        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sn2          x1n          x1_n2        phi2d          phi2db         vdd vss csd_tgate
xx1_cn2          vcm          x1_n2        phi1d          phi1db         vdd vss csd_tgate
xx1_n3            x1_topn      x1_n3        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sn3          x1n          x1_n3        phi2d          phi2db         vdd vss csd_tgate
xx1_cn3          vcm          x1_n3        phi1d          phi1db         vdd vss csd_tgate
xx1_n4            x1_topn      x1_n4        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sn4          x1n          x1_n4        phi2d          phi2db         vdd vss csd_tgate
xx1_cn4          vcm          x1_n4        phi1d          phi1db         vdd vss csd_tgate
xx1_n5            x1_topn      x1_n5        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sn5          x1n          x1_n5        phi2d          phi2db         vdd vss csd_tgate
xx1_cn5          vcm          x1_n5        phi1d          phi1db         vdd vss csd_tgate
xx1_n6            x1_topn      x1_n6        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sn6          x1n          x1_n6        phi2d          phi2db         vdd vss csd_tgate
xx1_cn6          vcm          x1_n6        phi1d          phi1db         vdd vss csd_tgate
xx1_n7            x1_topn      x1_n7        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_sn7          x1n          x1_n7        phi2d          phi2db         vdd vss csd_tgate
xx1_cn7          vcm          x1_n7        phi1d          phi1db         vdd vss csd_tgate

xx1_vp           vcmi         x1_topp      phi2           phi2b          vdd vss csd_tgate
xx1_vn           vcmi         x1_topn      phi2           phi2b          vdd vss csd_tgate
xx1_gp           sump         x1_topp      phi1           phi1b          vdd vss csd_tgate
xx1_gn           sumn         x1_topn      phi1           phi1b          vdd vss csd_tgate

* ============================================================================
* Input and DAC2 array
* ============================================================================
* samples D(sel0) on phase 2, transfers X on phase 1, crossed
* in units, p side
xin_p0            in_topp      in_p0        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp0          vinn         in_p0        phi1d          phi1db         vdd vss csd_tgate
xin_rpp0         in_p0        vrefp        dac_unsel0     dac_unsel_b0   vdd vss csd_tgate
xin_rmp0         in_p0        vrefm        dac_sel0       dac_sel_b0     vdd vss csd_tgate
xin_p1            in_topp      in_p1        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp1          vinn         in_p1        phi1d          phi1db         vdd vss csd_tgate
xin_rpp1         in_p1        vrefp        dac_unsel1     dac_unsel_b1   vdd vss csd_tgate
xin_rmp1         in_p1        vrefm        dac_sel1       dac_sel_b1     vdd vss csd_tgate
xin_p2            in_topp      in_p2        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp2          vinn         in_p2        phi1d          phi1db         vdd vss csd_tgate
xin_rpp2         in_p2        vrefp        dac_unsel2     dac_unsel_b2   vdd vss csd_tgate
xin_rmp2         in_p2        vrefm        dac_sel2       dac_sel_b2     vdd vss csd_tgate
xin_p3            in_topp      in_p3        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp3          vinn         in_p3        phi1d          phi1db         vdd vss csd_tgate
xin_rpp3         in_p3        vrefp        dac_unsel3     dac_unsel_b3   vdd vss csd_tgate
xin_rmp3         in_p3        vrefm        dac_sel3       dac_sel_b3     vdd vss csd_tgate
xin_p4            in_topp      in_p4        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp4          vinn         in_p4        phi1d          phi1db         vdd vss csd_tgate
xin_rpp4         in_p4        vrefp        dac_unsel4     dac_unsel_b4   vdd vss csd_tgate
xin_rmp4         in_p4        vrefm        dac_sel4       dac_sel_b4     vdd vss csd_tgate
xin_p5            in_topp      in_p5        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp5          vinn         in_p5        phi1d          phi1db         vdd vss csd_tgate
xin_rpp5         in_p5        vrefp        dac_unsel5     dac_unsel_b5   vdd vss csd_tgate
xin_rmp5         in_p5        vrefm        dac_sel5       dac_sel_b5     vdd vss csd_tgate
xin_p6            in_topp      in_p6        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp6          vinn         in_p6        phi1d          phi1db         vdd vss csd_tgate
xin_rpp6         in_p6        vrefp        dac_unsel6     dac_unsel_b6   vdd vss csd_tgate
xin_rmp6         in_p6        vrefm        dac_sel6       dac_sel_b6     vdd vss csd_tgate
xin_p7            in_topp      in_p7        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp7          vinn         in_p7        phi1d          phi1db         vdd vss csd_tgate
xin_rpp7         in_p7        vrefp        dac_unsel7     dac_unsel_b7   vdd vss csd_tgate
xin_rmp7         in_p7        vrefm        dac_sel7       dac_sel_b7     vdd vss csd_tgate

* in units, n side
xin_n0            in_topn      in_n0        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn0          vinp         in_n0        phi1d          phi1db         vdd vss csd_tgate
xin_rpn0         in_n0        vrefp        dac_sel0       dac_sel_b0     vdd vss csd_tgate
xin_rmn0         in_n0        vrefm        dac_unsel0     dac_unsel_b0   vdd vss csd_tgate
xin_n1            in_topn      in_n1        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn1          vinp         in_n1        phi1d          phi1db         vdd vss csd_tgate
xin_rpn1         in_n1        vrefp        dac_sel1       dac_sel_b1     vdd vss csd_tgate
xin_rmn1         in_n1        vrefm        dac_unsel1     dac_unsel_b1   vdd vss csd_tgate
xin_n2            in_topn      in_n2        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn2          vinp         in_n2        phi1d          phi1db         vdd vss csd_tgate
xin_rpn2         in_n2        vrefp        dac_sel2       dac_sel_b2     vdd vss csd_tgate
xin_rmn2         in_n2        vrefm        dac_unsel2     dac_unsel_b2   vdd vss csd_tgate
xin_n3            in_topn      in_n3        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn3          vinp         in_n3        phi1d          phi1db         vdd vss csd_tgate
xin_rpn3         in_n3        vrefp        dac_sel3       dac_sel_b3     vdd vss csd_tgate
xin_rmn3         in_n3        vrefm        dac_unsel3     dac_unsel_b3   vdd vss csd_tgate
xin_n4            in_topn      in_n4        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn4          vinp         in_n4        phi1d          phi1db         vdd vss csd_tgate
xin_rpn4         in_n4        vrefp        dac_sel4       dac_sel_b4     vdd vss csd_tgate
xin_rmn4         in_n4        vrefm        dac_unsel4     dac_unsel_b4   vdd vss csd_tgate
xin_n5            in_topn      in_n5        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn5          vinp         in_n5        phi1d          phi1db         vdd vss csd_tgate
xin_rpn5         in_n5        vrefp        dac_sel5       dac_sel_b5     vdd vss csd_tgate
xin_rmn5         in_n5        vrefm        dac_unsel5     dac_unsel_b5   vdd vss csd_tgate
xin_n6            in_topn      in_n6        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn6          vinp         in_n6        phi1d          phi1db         vdd vss csd_tgate
xin_rpn6         in_n6        vrefp        dac_sel6       dac_sel_b6     vdd vss csd_tgate
xin_rmn6         in_n6        vrefm        dac_unsel6     dac_unsel_b6   vdd vss csd_tgate
xin_n7            in_topn      in_n7        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn7          vinp         in_n7        phi1d          phi1db         vdd vss csd_tgate
xin_rpn7         in_n7        vrefp        dac_sel7       dac_sel_b7     vdd vss csd_tgate
xin_rmn7         in_n7        vrefm        dac_unsel7     dac_unsel_b7   vdd vss csd_tgate

xin_vp           vcmi         in_topp      phi2           phi2b          vdd vss csd_tgate
xin_vn           vcmi         in_topn      phi2           phi2b          vdd vss csd_tgate
xin_gp           sump         in_topp      phi1           phi1b          vdd vss csd_tgate
xin_gn           sumn         in_topn      phi1           phi1b          vdd vss csd_tgate

* ============================================================================
* z^-1 coupling array
* ============================================================================
* samples A on phase 2, transfers D(sel0) on the next phase 1, straight
* z1 units, p side
xz1_p0            z1_topp      z1_p0        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp0          ap           z1_p0        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp0         z1_p0        vrefp        z1_sel0        z1_sel_b0      vdd vss csd_tgate
xz1_rmp0         z1_p0        vrefm        z1_unsel0      z1_unsel_b0    vdd vss csd_tgate
xz1_p1            z1_topp      z1_p1        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp1          ap           z1_p1        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp1         z1_p1        vrefp        z1_sel1        z1_sel_b1      vdd vss csd_tgate
xz1_rmp1         z1_p1        vrefm        z1_unsel1      z1_unsel_b1    vdd vss csd_tgate
xz1_p2            z1_topp      z1_p2        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp2          ap           z1_p2        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp2         z1_p2        vrefp        z1_sel2        z1_sel_b2      vdd vss csd_tgate
xz1_rmp2         z1_p2        vrefm        z1_unsel2      z1_unsel_b2    vdd vss csd_tgate
xz1_p3            z1_topp      z1_p3        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp3          ap           z1_p3        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp3         z1_p3        vrefp        z1_sel3        z1_sel_b3      vdd vss csd_tgate
xz1_rmp3         z1_p3        vrefm        z1_unsel3      z1_unsel_b3    vdd vss csd_tgate
xz1_p4            z1_topp      z1_p4        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp4          ap           z1_p4        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp4         z1_p4        vrefp        z1_sel4        z1_sel_b4      vdd vss csd_tgate
xz1_rmp4         z1_p4        vrefm        z1_unsel4      z1_unsel_b4    vdd vss csd_tgate
xz1_p5            z1_topp      z1_p5        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp5          ap           z1_p5        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp5         z1_p5        vrefp        z1_sel5        z1_sel_b5      vdd vss csd_tgate
xz1_rmp5         z1_p5        vrefm        z1_unsel5      z1_unsel_b5    vdd vss csd_tgate
xz1_p6            z1_topp      z1_p6        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp6          ap           z1_p6        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp6         z1_p6        vrefp        z1_sel6        z1_sel_b6      vdd vss csd_tgate
xz1_rmp6         z1_p6        vrefm        z1_unsel6      z1_unsel_b6    vdd vss csd_tgate
xz1_p7            z1_topp      z1_p7        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp7          ap           z1_p7        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp7         z1_p7        vrefp        z1_sel7        z1_sel_b7      vdd vss csd_tgate
xz1_rmp7         z1_p7        vrefm        z1_unsel7      z1_unsel_b7    vdd vss csd_tgate

* z1 units, n side
xz1_n0            z1_topn      z1_n0        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn0          an           z1_n0        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn0         z1_n0        vrefp        z1_unsel0      z1_unsel_b0    vdd vss csd_tgate
xz1_rmn0         z1_n0        vrefm        z1_sel0        z1_sel_b0      vdd vss csd_tgate
xz1_n1            z1_topn      z1_n1        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn1          an           z1_n1        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn1         z1_n1        vrefp        z1_unsel1      z1_unsel_b1    vdd vss csd_tgate
xz1_rmn1         z1_n1        vrefm        z1_sel1        z1_sel_b1      vdd vss csd_tgate
xz1_n2            z1_topn      z1_n2        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn2          an           z1_n2        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn2         z1_n2        vrefp        z1_unsel2      z1_unsel_b2    vdd vss csd_tgate
xz1_rmn2         z1_n2        vrefm        z1_sel2        z1_sel_b2      vdd vss csd_tgate
xz1_n3            z1_topn      z1_n3        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn3          an           z1_n3        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn3         z1_n3        vrefp        z1_unsel3      z1_unsel_b3    vdd vss csd_tgate
xz1_rmn3         z1_n3        vrefm        z1_sel3        z1_sel_b3      vdd vss csd_tgate
xz1_n4            z1_topn      z1_n4        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn4          an           z1_n4        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn4         z1_n4        vrefp        z1_unsel4      z1_unsel_b4    vdd vss csd_tgate
xz1_rmn4         z1_n4        vrefm        z1_sel4        z1_sel_b4      vdd vss csd_tgate
xz1_n5            z1_topn      z1_n5        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn5          an           z1_n5        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn5         z1_n5        vrefp        z1_unsel5      z1_unsel_b5    vdd vss csd_tgate
xz1_rmn5         z1_n5        vrefm        z1_sel5        z1_sel_b5      vdd vss csd_tgate
xz1_n6            z1_topn      z1_n6        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn6          an           z1_n6        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn6         z1_n6        vrefp        z1_unsel6      z1_unsel_b6    vdd vss csd_tgate
xz1_rmn6         z1_n6        vrefm        z1_sel6        z1_sel_b6      vdd vss csd_tgate
xz1_n7            z1_topn      z1_n7        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn7          an           z1_n7        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn7         z1_n7        vrefp        z1_unsel7      z1_unsel_b7    vdd vss csd_tgate
xz1_rmn7         z1_n7        vrefm        z1_sel7        z1_sel_b7      vdd vss csd_tgate

xz1_vp           vcmi         z1_topp      phi2           phi2b          vdd vss csd_tgate
xz1_vn           vcmi         z1_topn      phi2           phi2b          vdd vss csd_tgate
xz1_gp           sump         z1_topp      phi1           phi1b          vdd vss csd_tgate
xz1_gn           sumn         z1_topn      phi1           phi1b          vdd vss csd_tgate

* ============================================================================
* -z^-2 coupling arrays
* ============================================================================
* each array floats for the cycle between sampling A and transferring
* D(sel1), crossed; a samples on phi2d and par and transfers on phi1d and
* not par, b the complement
* za units, p side
xza_p0            za_topp      za_p0        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp0          an           za_p0        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp0         za_p0        vrefp        za_unsel0      za_unsel_b0    vdd vss csd_tgate
xza_rmp0         za_p0        vrefm        za_sel0        za_sel_b0      vdd vss csd_tgate
xza_p1            za_topp      za_p1        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp1          an           za_p1        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp1         za_p1        vrefp        za_unsel1      za_unsel_b1    vdd vss csd_tgate
xza_rmp1         za_p1        vrefm        za_sel1        za_sel_b1      vdd vss csd_tgate
xza_p2            za_topp      za_p2        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp2          an           za_p2        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp2         za_p2        vrefp        za_unsel2      za_unsel_b2    vdd vss csd_tgate
xza_rmp2         za_p2        vrefm        za_sel2        za_sel_b2      vdd vss csd_tgate
xza_p3            za_topp      za_p3        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp3          an           za_p3        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp3         za_p3        vrefp        za_unsel3      za_unsel_b3    vdd vss csd_tgate
xza_rmp3         za_p3        vrefm        za_sel3        za_sel_b3      vdd vss csd_tgate
xza_p4            za_topp      za_p4        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp4          an           za_p4        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp4         za_p4        vrefp        za_unsel4      za_unsel_b4    vdd vss csd_tgate
xza_rmp4         za_p4        vrefm        za_sel4        za_sel_b4      vdd vss csd_tgate
xza_p5            za_topp      za_p5        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp5          an           za_p5        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp5         za_p5        vrefp        za_unsel5      za_unsel_b5    vdd vss csd_tgate
xza_rmp5         za_p5        vrefm        za_sel5        za_sel_b5      vdd vss csd_tgate
xza_p6            za_topp      za_p6        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp6          an           za_p6        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp6         za_p6        vrefp        za_unsel6      za_unsel_b6    vdd vss csd_tgate
xza_rmp6         za_p6        vrefm        za_sel6        za_sel_b6      vdd vss csd_tgate
xza_p7            za_topp      za_p7        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp7          an           za_p7        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp7         za_p7        vrefp        za_unsel7      za_unsel_b7    vdd vss csd_tgate
xza_rmp7         za_p7        vrefm        za_sel7        za_sel_b7      vdd vss csd_tgate

* za units, n side
xza_n0            za_topn      za_n0        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn0          ap           za_n0        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn0         za_n0        vrefp        za_sel0        za_sel_b0      vdd vss csd_tgate
xza_rmn0         za_n0        vrefm        za_unsel0      za_unsel_b0    vdd vss csd_tgate
xza_n1            za_topn      za_n1        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn1          ap           za_n1        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn1         za_n1        vrefp        za_sel1        za_sel_b1      vdd vss csd_tgate
xza_rmn1         za_n1        vrefm        za_unsel1      za_unsel_b1    vdd vss csd_tgate
xza_n2            za_topn      za_n2        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn2          ap           za_n2        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn2         za_n2        vrefp        za_sel2        za_sel_b2      vdd vss csd_tgate
xza_rmn2         za_n2        vrefm        za_unsel2      za_unsel_b2    vdd vss csd_tgate
xza_n3            za_topn      za_n3        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn3          ap           za_n3        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn3         za_n3        vrefp        za_sel3        za_sel_b3      vdd vss csd_tgate
xza_rmn3         za_n3        vrefm        za_unsel3      za_unsel_b3    vdd vss csd_tgate
xza_n4            za_topn      za_n4        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn4          ap           za_n4        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn4         za_n4        vrefp        za_sel4        za_sel_b4      vdd vss csd_tgate
xza_rmn4         za_n4        vrefm        za_unsel4      za_unsel_b4    vdd vss csd_tgate
xza_n5            za_topn      za_n5        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn5          ap           za_n5        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn5         za_n5        vrefp        za_sel5        za_sel_b5      vdd vss csd_tgate
xza_rmn5         za_n5        vrefm        za_unsel5      za_unsel_b5    vdd vss csd_tgate
xza_n6            za_topn      za_n6        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn6          ap           za_n6        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn6         za_n6        vrefp        za_sel6        za_sel_b6      vdd vss csd_tgate
xza_rmn6         za_n6        vrefm        za_unsel6      za_unsel_b6    vdd vss csd_tgate
xza_n7            za_topn      za_n7        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn7          ap           za_n7        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn7         za_n7        vrefp        za_sel7        za_sel_b7      vdd vss csd_tgate
xza_rmn7         za_n7        vrefm        za_unsel7      za_unsel_b7    vdd vss csd_tgate

xza_vp           vcmi         za_topp      phi2_par       phi2_par_b     vdd vss csd_tgate
xza_vn           vcmi         za_topn      phi2_par       phi2_par_b     vdd vss csd_tgate
xza_gp           sump         za_topp      phi1_npar      phi1_npar_b    vdd vss csd_tgate
xza_gn           sumn         za_topn      phi1_npar      phi1_npar_b    vdd vss csd_tgate

* zb units, p side
xzb_p0            zb_topp      zb_p0        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp0          an           zb_p0        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp0         zb_p0        vrefp        zb_unsel0      zb_unsel_b0    vdd vss csd_tgate
xzb_rmp0         zb_p0        vrefm        zb_sel0        zb_sel_b0      vdd vss csd_tgate
xzb_p1            zb_topp      zb_p1        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp1          an           zb_p1        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp1         zb_p1        vrefp        zb_unsel1      zb_unsel_b1    vdd vss csd_tgate
xzb_rmp1         zb_p1        vrefm        zb_sel1        zb_sel_b1      vdd vss csd_tgate
xzb_p2            zb_topp      zb_p2        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp2          an           zb_p2        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp2         zb_p2        vrefp        zb_unsel2      zb_unsel_b2    vdd vss csd_tgate
xzb_rmp2         zb_p2        vrefm        zb_sel2        zb_sel_b2      vdd vss csd_tgate
xzb_p3            zb_topp      zb_p3        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp3          an           zb_p3        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp3         zb_p3        vrefp        zb_unsel3      zb_unsel_b3    vdd vss csd_tgate
xzb_rmp3         zb_p3        vrefm        zb_sel3        zb_sel_b3      vdd vss csd_tgate
xzb_p4            zb_topp      zb_p4        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp4          an           zb_p4        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp4         zb_p4        vrefp        zb_unsel4      zb_unsel_b4    vdd vss csd_tgate
xzb_rmp4         zb_p4        vrefm        zb_sel4        zb_sel_b4      vdd vss csd_tgate
xzb_p5            zb_topp      zb_p5        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp5          an           zb_p5        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp5         zb_p5        vrefp        zb_unsel5      zb_unsel_b5    vdd vss csd_tgate
xzb_rmp5         zb_p5        vrefm        zb_sel5        zb_sel_b5      vdd vss csd_tgate
xzb_p6            zb_topp      zb_p6        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp6          an           zb_p6        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp6         zb_p6        vrefp        zb_unsel6      zb_unsel_b6    vdd vss csd_tgate
xzb_rmp6         zb_p6        vrefm        zb_sel6        zb_sel_b6      vdd vss csd_tgate
xzb_p7            zb_topp      zb_p7        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp7          an           zb_p7        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp7         zb_p7        vrefp        zb_unsel7      zb_unsel_b7    vdd vss csd_tgate
xzb_rmp7         zb_p7        vrefm        zb_sel7        zb_sel_b7      vdd vss csd_tgate

* zb units, n side
xzb_n0            zb_topn      zb_n0        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn0          ap           zb_n0        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn0         zb_n0        vrefp        zb_sel0        zb_sel_b0      vdd vss csd_tgate
xzb_rmn0         zb_n0        vrefm        zb_unsel0      zb_unsel_b0    vdd vss csd_tgate
xzb_n1            zb_topn      zb_n1        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn1          ap           zb_n1        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn1         zb_n1        vrefp        zb_sel1        zb_sel_b1      vdd vss csd_tgate
xzb_rmn1         zb_n1        vrefm        zb_unsel1      zb_unsel_b1    vdd vss csd_tgate
xzb_n2            zb_topn      zb_n2        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn2          ap           zb_n2        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn2         zb_n2        vrefp        zb_sel2        zb_sel_b2      vdd vss csd_tgate
xzb_rmn2         zb_n2        vrefm        zb_unsel2      zb_unsel_b2    vdd vss csd_tgate
xzb_n3            zb_topn      zb_n3        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn3          ap           zb_n3        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn3         zb_n3        vrefp        zb_sel3        zb_sel_b3      vdd vss csd_tgate
xzb_rmn3         zb_n3        vrefm        zb_unsel3      zb_unsel_b3    vdd vss csd_tgate
xzb_n4            zb_topn      zb_n4        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn4          ap           zb_n4        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn4         zb_n4        vrefp        zb_sel4        zb_sel_b4      vdd vss csd_tgate
xzb_rmn4         zb_n4        vrefm        zb_unsel4      zb_unsel_b4    vdd vss csd_tgate
xzb_n5            zb_topn      zb_n5        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn5          ap           zb_n5        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn5         zb_n5        vrefp        zb_sel5        zb_sel_b5      vdd vss csd_tgate
xzb_rmn5         zb_n5        vrefm        zb_unsel5      zb_unsel_b5    vdd vss csd_tgate
xzb_n6            zb_topn      zb_n6        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn6          ap           zb_n6        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn6         zb_n6        vrefp        zb_sel6        zb_sel_b6      vdd vss csd_tgate
xzb_rmn6         zb_n6        vrefm        zb_unsel6      zb_unsel_b6    vdd vss csd_tgate
xzb_n7            zb_topn      zb_n7        sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn7          ap           zb_n7        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn7         zb_n7        vrefp        zb_sel7        zb_sel_b7      vdd vss csd_tgate
xzb_rmn7         zb_n7        vrefm        zb_unsel7      zb_unsel_b7    vdd vss csd_tgate

xzb_vp           vcmi         zb_topp      phi2_npar      phi2_npar_b    vdd vss csd_tgate
xzb_vn           vcmi         zb_topn      phi2_npar      phi2_npar_b    vdd vss csd_tgate
xzb_gp           sump         zb_topp      phi1_par       phi1_par_b     vdd vss csd_tgate
xzb_gn           sumn         zb_topn      phi1_par       phi1_par_b     vdd vss csd_tgate

.ends csd_int2_core
