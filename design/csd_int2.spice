* ----------------------------------------------------------------------------
* csd_int2.spice  second integrator with noise-coupling branches
* ----------------------------------------------------------------------------

.subckt csd_int2 x1p x1n vinp vinn ap an fbp fbn
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 par
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d rst vdd vss

* ============================================================================
* OTA and integrating array
* ============================================================================
* p-side arrays sum into sump, the inverting input, so they raise ap
xota sumn sump ap an fbp fbn vcm vbn vbnc vbp vbpc phi1 phi1b phi2 phi2b vdd vss csd_ota2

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

* reset to the input and output common modes
xrst_sp          sump         vcmi         rst            rstb           vdd vss csd_tgate
xrst_sn          sumn         vcmi         rst            rstb           vdd vss csd_tgate
xrst_op          ap           vcm          rst            rstb           vdd vss csd_tgate
xrst_on          an           vcm          rst            rstb           vdd vss csd_tgate

* ============================================================================
* Phase drivers
* ============================================================================
* complements
xinv_phi1        phi1           phi1b          vdd vss csd_inv
xinv_phi1d       phi1d          phi1db         vdd vss csd_inv
xinv_phi2        phi2           phi2b          vdd vss csd_inv
xinv_phi2d       phi2d          phi2db         vdd vss csd_inv
xinv_rst         rst            rstb           vdd vss csd_inv
xinv_par         par            parb           vdd vss csd_inv

* parity-gated phases of the -z^-2 arrays
* par toggles on clk, between phase 1 and phase 2, so each array samples
* and transfers on opposite values of par
xnand_phi2_par   phi2           par          phi2_par_b     vdd vss csd_nand2
xinv_phi2_par    phi2_par_b     phi2_par       vdd vss csd_inv
xnand_phi2d_par  phi2d          par          phi2d_par_b    vdd vss csd_nand2
xinv_phi2d_par   phi2d_par_b    phi2d_par      vdd vss csd_inv
xnand_phi1_npar  phi1           parb         phi1_npar_b    vdd vss csd_nand2
xinv_phi1_npar   phi1_npar_b    phi1_npar      vdd vss csd_inv
xnand_phi1d_npar phi1d          parb         phi1d_npar_b   vdd vss csd_nand2
xinv_phi1d_npar  phi1d_npar_b   phi1d_npar     vdd vss csd_inv
xnand_phi2_npar  phi2           parb         phi2_npar_b    vdd vss csd_nand2
xinv_phi2_npar   phi2_npar_b    phi2_npar      vdd vss csd_inv
xnand_phi2d_npar phi2d          parb         phi2d_npar_b   vdd vss csd_nand2
xinv_phi2d_npar  phi2d_npar_b   phi2d_npar     vdd vss csd_inv
xnand_phi1_par   phi1           par          phi1_par_b     vdd vss csd_nand2
xinv_phi1_par    phi1_par_b     phi1_par       vdd vss csd_inv
xnand_phi1d_par  phi1d          par          phi1d_par_b    vdd vss csd_nand2
xinv_phi1d_par   phi1d_par_b    phi1d_par      vdd vss csd_inv

* ============================================================================
* DAC gates
* ============================================================================

* input array, phase 2 and sel0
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

* z^-1 array, phase 1 and sel0
xz1_nand0        phi1d          sel0_0       z1_sel_b0      vdd vss csd_nand2
xz1_inv0         z1_sel_b0      z1_sel0        vdd vss csd_inv
xz1_nor0         phi1db         sel0_0       z1_unsel0      vdd vss csd_nor2
xz1_invu0        z1_unsel0      z1_unsel_b0    vdd vss csd_inv
xz1_nand1        phi1d          sel0_1       z1_sel_b1      vdd vss csd_nand2
xz1_inv1         z1_sel_b1      z1_sel1        vdd vss csd_inv
xz1_nor1         phi1db         sel0_1       z1_unsel1      vdd vss csd_nor2
xz1_invu1        z1_unsel1      z1_unsel_b1    vdd vss csd_inv
xz1_nand2        phi1d          sel0_2       z1_sel_b2      vdd vss csd_nand2
xz1_inv2         z1_sel_b2      z1_sel2        vdd vss csd_inv
xz1_nor2         phi1db         sel0_2       z1_unsel2      vdd vss csd_nor2
xz1_invu2        z1_unsel2      z1_unsel_b2    vdd vss csd_inv
xz1_nand3        phi1d          sel0_3       z1_sel_b3      vdd vss csd_nand2
xz1_inv3         z1_sel_b3      z1_sel3        vdd vss csd_inv
xz1_nor3         phi1db         sel0_3       z1_unsel3      vdd vss csd_nor2
xz1_invu3        z1_unsel3      z1_unsel_b3    vdd vss csd_inv
xz1_nand4        phi1d          sel0_4       z1_sel_b4      vdd vss csd_nand2
xz1_inv4         z1_sel_b4      z1_sel4        vdd vss csd_inv
xz1_nor4         phi1db         sel0_4       z1_unsel4      vdd vss csd_nor2
xz1_invu4        z1_unsel4      z1_unsel_b4    vdd vss csd_inv
xz1_nand5        phi1d          sel0_5       z1_sel_b5      vdd vss csd_nand2
xz1_inv5         z1_sel_b5      z1_sel5        vdd vss csd_inv
xz1_nor5         phi1db         sel0_5       z1_unsel5      vdd vss csd_nor2
xz1_invu5        z1_unsel5      z1_unsel_b5    vdd vss csd_inv
xz1_nand6        phi1d          sel0_6       z1_sel_b6      vdd vss csd_nand2
xz1_inv6         z1_sel_b6      z1_sel6        vdd vss csd_inv
xz1_nor6         phi1db         sel0_6       z1_unsel6      vdd vss csd_nor2
xz1_invu6        z1_unsel6      z1_unsel_b6    vdd vss csd_inv
xz1_nand7        phi1d          sel0_7       z1_sel_b7      vdd vss csd_nand2
xz1_inv7         z1_sel_b7      z1_sel7        vdd vss csd_inv
xz1_nor7         phi1db         sel0_7       z1_unsel7      vdd vss csd_nor2
xz1_invu7        z1_unsel7      z1_unsel_b7    vdd vss csd_inv

* array a, phase 1, not par, sel1
xza_nand0        phi1d_npar     sel1_0       za_sel_b0      vdd vss csd_nand2
xza_inv0         za_sel_b0      za_sel0        vdd vss csd_inv
xza_nor0         phi1d_npar_b   sel1_0       za_unsel0      vdd vss csd_nor2
xza_invu0        za_unsel0      za_unsel_b0    vdd vss csd_inv
xza_nand1        phi1d_npar     sel1_1       za_sel_b1      vdd vss csd_nand2
xza_inv1         za_sel_b1      za_sel1        vdd vss csd_inv
xza_nor1         phi1d_npar_b   sel1_1       za_unsel1      vdd vss csd_nor2
xza_invu1        za_unsel1      za_unsel_b1    vdd vss csd_inv
xza_nand2        phi1d_npar     sel1_2       za_sel_b2      vdd vss csd_nand2
xza_inv2         za_sel_b2      za_sel2        vdd vss csd_inv
xza_nor2         phi1d_npar_b   sel1_2       za_unsel2      vdd vss csd_nor2
xza_invu2        za_unsel2      za_unsel_b2    vdd vss csd_inv
xza_nand3        phi1d_npar     sel1_3       za_sel_b3      vdd vss csd_nand2
xza_inv3         za_sel_b3      za_sel3        vdd vss csd_inv
xza_nor3         phi1d_npar_b   sel1_3       za_unsel3      vdd vss csd_nor2
xza_invu3        za_unsel3      za_unsel_b3    vdd vss csd_inv
xza_nand4        phi1d_npar     sel1_4       za_sel_b4      vdd vss csd_nand2
xza_inv4         za_sel_b4      za_sel4        vdd vss csd_inv
xza_nor4         phi1d_npar_b   sel1_4       za_unsel4      vdd vss csd_nor2
xza_invu4        za_unsel4      za_unsel_b4    vdd vss csd_inv
xza_nand5        phi1d_npar     sel1_5       za_sel_b5      vdd vss csd_nand2
xza_inv5         za_sel_b5      za_sel5        vdd vss csd_inv
xza_nor5         phi1d_npar_b   sel1_5       za_unsel5      vdd vss csd_nor2
xza_invu5        za_unsel5      za_unsel_b5    vdd vss csd_inv
xza_nand6        phi1d_npar     sel1_6       za_sel_b6      vdd vss csd_nand2
xza_inv6         za_sel_b6      za_sel6        vdd vss csd_inv
xza_nor6         phi1d_npar_b   sel1_6       za_unsel6      vdd vss csd_nor2
xza_invu6        za_unsel6      za_unsel_b6    vdd vss csd_inv
xza_nand7        phi1d_npar     sel1_7       za_sel_b7      vdd vss csd_nand2
xza_inv7         za_sel_b7      za_sel7        vdd vss csd_inv
xza_nor7         phi1d_npar_b   sel1_7       za_unsel7      vdd vss csd_nor2
xza_invu7        za_unsel7      za_unsel_b7    vdd vss csd_inv

* array b, phase 1, par, sel1
xzb_nand0        phi1d_par      sel1_0       zb_sel_b0      vdd vss csd_nand2
xzb_inv0         zb_sel_b0      zb_sel0        vdd vss csd_inv
xzb_nor0         phi1d_par_b    sel1_0       zb_unsel0      vdd vss csd_nor2
xzb_invu0        zb_unsel0      zb_unsel_b0    vdd vss csd_inv
xzb_nand1        phi1d_par      sel1_1       zb_sel_b1      vdd vss csd_nand2
xzb_inv1         zb_sel_b1      zb_sel1        vdd vss csd_inv
xzb_nor1         phi1d_par_b    sel1_1       zb_unsel1      vdd vss csd_nor2
xzb_invu1        zb_unsel1      zb_unsel_b1    vdd vss csd_inv
xzb_nand2        phi1d_par      sel1_2       zb_sel_b2      vdd vss csd_nand2
xzb_inv2         zb_sel_b2      zb_sel2        vdd vss csd_inv
xzb_nor2         phi1d_par_b    sel1_2       zb_unsel2      vdd vss csd_nor2
xzb_invu2        zb_unsel2      zb_unsel_b2    vdd vss csd_inv
xzb_nand3        phi1d_par      sel1_3       zb_sel_b3      vdd vss csd_nand2
xzb_inv3         zb_sel_b3      zb_sel3        vdd vss csd_inv
xzb_nor3         phi1d_par_b    sel1_3       zb_unsel3      vdd vss csd_nor2
xzb_invu3        zb_unsel3      zb_unsel_b3    vdd vss csd_inv
xzb_nand4        phi1d_par      sel1_4       zb_sel_b4      vdd vss csd_nand2
xzb_inv4         zb_sel_b4      zb_sel4        vdd vss csd_inv
xzb_nor4         phi1d_par_b    sel1_4       zb_unsel4      vdd vss csd_nor2
xzb_invu4        zb_unsel4      zb_unsel_b4    vdd vss csd_inv
xzb_nand5        phi1d_par      sel1_5       zb_sel_b5      vdd vss csd_nand2
xzb_inv5         zb_sel_b5      zb_sel5        vdd vss csd_inv
xzb_nor5         phi1d_par_b    sel1_5       zb_unsel5      vdd vss csd_nor2
xzb_invu5        zb_unsel5      zb_unsel_b5    vdd vss csd_inv
xzb_nand6        phi1d_par      sel1_6       zb_sel_b6      vdd vss csd_nand2
xzb_inv6         zb_sel_b6      zb_sel6        vdd vss csd_inv
xzb_nor6         phi1d_par_b    sel1_6       zb_unsel6      vdd vss csd_nor2
xzb_invu6        zb_unsel6      zb_unsel_b6    vdd vss csd_inv
xzb_nand7        phi1d_par      sel1_7       zb_sel_b7      vdd vss csd_nand2
xzb_inv7         zb_sel_b7      zb_sel7        vdd vss csd_inv
xzb_nor7         phi1d_par_b    sel1_7       zb_unsel7      vdd vss csd_nor2
xzb_invu7        zb_unsel7      zb_unsel_b7    vdd vss csd_inv

* ============================================================================
* x1 array
* ============================================================================
* samples x1 on phase 2, transfers vcm on phase 1
xx1_p0           x1_topp    x1_p       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_p1           x1_topp    x1_p       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_p2           x1_topp    x1_p       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_p3           x1_topp    x1_p       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_p4           x1_topp    x1_p       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_p5           x1_topp    x1_p       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_p6           x1_topp    x1_p       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_p7           x1_topp    x1_p       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_n0           x1_topn    x1_n       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_n1           x1_topn    x1_n       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_n2           x1_topn    x1_n       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_n3           x1_topn    x1_n       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_n4           x1_topn    x1_n       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_n5           x1_topn    x1_n       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_n6           x1_topn    x1_n       sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xx1_n7           x1_topn    x1_n       sky130_fd_pr__cap_mim_m3_1 w=5 l=5

xx1_sp           x1p          x1_p         phi2d          phi2db         vdd vss csd_tgate
xx1_sn           x1n          x1_n         phi2d          phi2db         vdd vss csd_tgate
xx1_cp           vcm          x1_p         phi1d          phi1db         vdd vss csd_tgate
xx1_cn           vcm          x1_n         phi1d          phi1db         vdd vss csd_tgate

xx1_vp           vcmi         x1_topp      phi2           phi2b          vdd vss csd_tgate
xx1_vn           vcmi         x1_topn      phi2           phi2b          vdd vss csd_tgate
xx1_gp           sump         x1_topp      phi1           phi1b          vdd vss csd_tgate
xx1_gn           sumn         x1_topn      phi1           phi1b          vdd vss csd_tgate

* ============================================================================
* Input and DAC2 array
* ============================================================================
* samples D(sel0) on phase 2, transfers X on phase 1, crossed

* in units, p side
xin_p0           in_topp    in_p0      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp0          vinn         in_p0        phi1d          phi1db         vdd vss csd_tgate
xin_rpp0         in_p0      dac_unsel_b0     vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmp0         in_p0      dac_sel0         vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_p1           in_topp    in_p1      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp1          vinn         in_p1        phi1d          phi1db         vdd vss csd_tgate
xin_rpp1         in_p1      dac_unsel_b1     vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmp1         in_p1      dac_sel1         vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_p2           in_topp    in_p2      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp2          vinn         in_p2        phi1d          phi1db         vdd vss csd_tgate
xin_rpp2         in_p2      dac_unsel_b2     vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmp2         in_p2      dac_sel2         vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_p3           in_topp    in_p3      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp3          vinn         in_p3        phi1d          phi1db         vdd vss csd_tgate
xin_rpp3         in_p3      dac_unsel_b3     vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmp3         in_p3      dac_sel3         vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_p4           in_topp    in_p4      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp4          vinn         in_p4        phi1d          phi1db         vdd vss csd_tgate
xin_rpp4         in_p4      dac_unsel_b4     vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmp4         in_p4      dac_sel4         vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_p5           in_topp    in_p5      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp5          vinn         in_p5        phi1d          phi1db         vdd vss csd_tgate
xin_rpp5         in_p5      dac_unsel_b5     vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmp5         in_p5      dac_sel5         vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_p6           in_topp    in_p6      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp6          vinn         in_p6        phi1d          phi1db         vdd vss csd_tgate
xin_rpp6         in_p6      dac_unsel_b6     vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmp6         in_p6      dac_sel6         vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_p7           in_topp    in_p7      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sp7          vinn         in_p7        phi1d          phi1db         vdd vss csd_tgate
xin_rpp7         in_p7      dac_unsel_b7     vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmp7         in_p7      dac_sel7         vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* in units, n side
xin_n0           in_topn    in_n0      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn0          vinp         in_n0        phi1d          phi1db         vdd vss csd_tgate
xin_rpn0         in_n0      dac_sel_b0       vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmn0         in_n0      dac_unsel0       vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_n1           in_topn    in_n1      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn1          vinp         in_n1        phi1d          phi1db         vdd vss csd_tgate
xin_rpn1         in_n1      dac_sel_b1       vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmn1         in_n1      dac_unsel1       vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_n2           in_topn    in_n2      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn2          vinp         in_n2        phi1d          phi1db         vdd vss csd_tgate
xin_rpn2         in_n2      dac_sel_b2       vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmn2         in_n2      dac_unsel2       vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_n3           in_topn    in_n3      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn3          vinp         in_n3        phi1d          phi1db         vdd vss csd_tgate
xin_rpn3         in_n3      dac_sel_b3       vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmn3         in_n3      dac_unsel3       vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_n4           in_topn    in_n4      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn4          vinp         in_n4        phi1d          phi1db         vdd vss csd_tgate
xin_rpn4         in_n4      dac_sel_b4       vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmn4         in_n4      dac_unsel4       vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_n5           in_topn    in_n5      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn5          vinp         in_n5        phi1d          phi1db         vdd vss csd_tgate
xin_rpn5         in_n5      dac_sel_b5       vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmn5         in_n5      dac_unsel5       vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_n6           in_topn    in_n6      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn6          vinp         in_n6        phi1d          phi1db         vdd vss csd_tgate
xin_rpn6         in_n6      dac_sel_b6       vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmn6         in_n6      dac_unsel6       vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_n7           in_topn    in_n7      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xin_sn7          vinp         in_n7        phi1d          phi1db         vdd vss csd_tgate
xin_rpn7         in_n7      dac_sel_b7       vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin_rmn7         in_n7      dac_unsel7       vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xin_vp           vcmi         in_topp      phi2           phi2b          vdd vss csd_tgate
xin_vn           vcmi         in_topn      phi2           phi2b          vdd vss csd_tgate
xin_gp           sump         in_topp      phi1           phi1b          vdd vss csd_tgate
xin_gn           sumn         in_topn      phi1           phi1b          vdd vss csd_tgate

* ============================================================================
* z^-1 coupling array
* ============================================================================
* samples A on phase 2, transfers D(sel0) on the next phase 1

* z1 units, p side
xz1_p0           z1_topp    z1_p0      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp0          ap           z1_p0        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp0         z1_p0      z1_sel_b0        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmp0         z1_p0      z1_unsel0        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_p1           z1_topp    z1_p1      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp1          ap           z1_p1        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp1         z1_p1      z1_sel_b1        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmp1         z1_p1      z1_unsel1        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_p2           z1_topp    z1_p2      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp2          ap           z1_p2        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp2         z1_p2      z1_sel_b2        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmp2         z1_p2      z1_unsel2        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_p3           z1_topp    z1_p3      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp3          ap           z1_p3        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp3         z1_p3      z1_sel_b3        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmp3         z1_p3      z1_unsel3        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_p4           z1_topp    z1_p4      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp4          ap           z1_p4        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp4         z1_p4      z1_sel_b4        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmp4         z1_p4      z1_unsel4        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_p5           z1_topp    z1_p5      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp5          ap           z1_p5        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp5         z1_p5      z1_sel_b5        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmp5         z1_p5      z1_unsel5        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_p6           z1_topp    z1_p6      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp6          ap           z1_p6        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp6         z1_p6      z1_sel_b6        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmp6         z1_p6      z1_unsel6        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_p7           z1_topp    z1_p7      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sp7          ap           z1_p7        phi2d          phi2db         vdd vss csd_tgate
xz1_rpp7         z1_p7      z1_sel_b7        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmp7         z1_p7      z1_unsel7        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* z1 units, n side
xz1_n0           z1_topn    z1_n0      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn0          an           z1_n0        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn0         z1_n0      z1_unsel_b0      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmn0         z1_n0      z1_sel0          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_n1           z1_topn    z1_n1      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn1          an           z1_n1        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn1         z1_n1      z1_unsel_b1      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmn1         z1_n1      z1_sel1          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_n2           z1_topn    z1_n2      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn2          an           z1_n2        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn2         z1_n2      z1_unsel_b2      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmn2         z1_n2      z1_sel2          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_n3           z1_topn    z1_n3      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn3          an           z1_n3        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn3         z1_n3      z1_unsel_b3      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmn3         z1_n3      z1_sel3          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_n4           z1_topn    z1_n4      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn4          an           z1_n4        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn4         z1_n4      z1_unsel_b4      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmn4         z1_n4      z1_sel4          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_n5           z1_topn    z1_n5      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn5          an           z1_n5        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn5         z1_n5      z1_unsel_b5      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmn5         z1_n5      z1_sel5          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_n6           z1_topn    z1_n6      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn6          an           z1_n6        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn6         z1_n6      z1_unsel_b6      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmn6         z1_n6      z1_sel6          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_n7           z1_topn    z1_n7      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xz1_sn7          an           z1_n7        phi2d          phi2db         vdd vss csd_tgate
xz1_rpn7         z1_n7      z1_unsel_b7      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xz1_rmn7         z1_n7      z1_sel7          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xz1_vp           vcmi         z1_topp      phi2           phi2b          vdd vss csd_tgate
xz1_vn           vcmi         z1_topn      phi2           phi2b          vdd vss csd_tgate
xz1_gp           sump         z1_topp      phi1           phi1b          vdd vss csd_tgate
xz1_gn           sumn         z1_topn      phi1           phi1b          vdd vss csd_tgate

* ============================================================================
* -z^-2 coupling arrays
* ============================================================================
* each array floats for the cycle between sampling A and transferring
* D(sel1), crossed

* za units, p side
xza_p0           za_topp    za_p0      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp0          an           za_p0        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp0         za_p0      za_unsel_b0      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmp0         za_p0      za_sel0          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_p1           za_topp    za_p1      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp1          an           za_p1        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp1         za_p1      za_unsel_b1      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmp1         za_p1      za_sel1          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_p2           za_topp    za_p2      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp2          an           za_p2        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp2         za_p2      za_unsel_b2      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmp2         za_p2      za_sel2          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_p3           za_topp    za_p3      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp3          an           za_p3        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp3         za_p3      za_unsel_b3      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmp3         za_p3      za_sel3          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_p4           za_topp    za_p4      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp4          an           za_p4        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp4         za_p4      za_unsel_b4      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmp4         za_p4      za_sel4          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_p5           za_topp    za_p5      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp5          an           za_p5        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp5         za_p5      za_unsel_b5      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmp5         za_p5      za_sel5          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_p6           za_topp    za_p6      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp6          an           za_p6        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp6         za_p6      za_unsel_b6      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmp6         za_p6      za_sel6          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_p7           za_topp    za_p7      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sp7          an           za_p7        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpp7         za_p7      za_unsel_b7      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmp7         za_p7      za_sel7          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* za units, n side
xza_n0           za_topn    za_n0      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn0          ap           za_n0        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn0         za_n0      za_sel_b0        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmn0         za_n0      za_unsel0        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_n1           za_topn    za_n1      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn1          ap           za_n1        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn1         za_n1      za_sel_b1        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmn1         za_n1      za_unsel1        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_n2           za_topn    za_n2      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn2          ap           za_n2        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn2         za_n2      za_sel_b2        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmn2         za_n2      za_unsel2        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_n3           za_topn    za_n3      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn3          ap           za_n3        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn3         za_n3      za_sel_b3        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmn3         za_n3      za_unsel3        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_n4           za_topn    za_n4      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn4          ap           za_n4        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn4         za_n4      za_sel_b4        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmn4         za_n4      za_unsel4        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_n5           za_topn    za_n5      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn5          ap           za_n5        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn5         za_n5      za_sel_b5        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmn5         za_n5      za_unsel5        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_n6           za_topn    za_n6      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn6          ap           za_n6        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn6         za_n6      za_sel_b6        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmn6         za_n6      za_unsel6        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_n7           za_topn    za_n7      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xza_sn7          ap           za_n7        phi2d_par      phi2d_par_b    vdd vss csd_tgate
xza_rpn7         za_n7      za_sel_b7        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xza_rmn7         za_n7      za_unsel7        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xza_vp           vcmi         za_topp      phi2_par       phi2_par_b     vdd vss csd_tgate
xza_vn           vcmi         za_topn      phi2_par       phi2_par_b     vdd vss csd_tgate
xza_gp           sump         za_topp      phi1_npar      phi1_npar_b    vdd vss csd_tgate
xza_gn           sumn         za_topn      phi1_npar      phi1_npar_b    vdd vss csd_tgate

* zb units, p side
xzb_p0           zb_topp    zb_p0      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp0          an           zb_p0        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp0         zb_p0      zb_unsel_b0      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmp0         zb_p0      zb_sel0          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_p1           zb_topp    zb_p1      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp1          an           zb_p1        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp1         zb_p1      zb_unsel_b1      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmp1         zb_p1      zb_sel1          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_p2           zb_topp    zb_p2      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp2          an           zb_p2        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp2         zb_p2      zb_unsel_b2      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmp2         zb_p2      zb_sel2          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_p3           zb_topp    zb_p3      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp3          an           zb_p3        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp3         zb_p3      zb_unsel_b3      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmp3         zb_p3      zb_sel3          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_p4           zb_topp    zb_p4      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp4          an           zb_p4        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp4         zb_p4      zb_unsel_b4      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmp4         zb_p4      zb_sel4          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_p5           zb_topp    zb_p5      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp5          an           zb_p5        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp5         zb_p5      zb_unsel_b5      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmp5         zb_p5      zb_sel5          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_p6           zb_topp    zb_p6      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp6          an           zb_p6        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp6         zb_p6      zb_unsel_b6      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmp6         zb_p6      zb_sel6          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_p7           zb_topp    zb_p7      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sp7          an           zb_p7        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpp7         zb_p7      zb_unsel_b7      vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmp7         zb_p7      zb_sel7          vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* zb units, n side
xzb_n0           zb_topn    zb_n0      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn0          ap           zb_n0        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn0         zb_n0      zb_sel_b0        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmn0         zb_n0      zb_unsel0        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_n1           zb_topn    zb_n1      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn1          ap           zb_n1        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn1         zb_n1      zb_sel_b1        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmn1         zb_n1      zb_unsel1        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_n2           zb_topn    zb_n2      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn2          ap           zb_n2        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn2         zb_n2      zb_sel_b2        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmn2         zb_n2      zb_unsel2        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_n3           zb_topn    zb_n3      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn3          ap           zb_n3        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn3         zb_n3      zb_sel_b3        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmn3         zb_n3      zb_unsel3        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_n4           zb_topn    zb_n4      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn4          ap           zb_n4        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn4         zb_n4      zb_sel_b4        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmn4         zb_n4      zb_unsel4        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_n5           zb_topn    zb_n5      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn5          ap           zb_n5        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn5         zb_n5      zb_sel_b5        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmn5         zb_n5      zb_unsel5        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_n6           zb_topn    zb_n6      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn6          ap           zb_n6        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn6         zb_n6      zb_sel_b6        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmn6         zb_n6      zb_unsel6        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_n7           zb_topn    zb_n7      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xzb_sn7          ap           zb_n7        phi2d_npar     phi2d_npar_b   vdd vss csd_tgate
xzb_rpn7         zb_n7      zb_sel_b7        vrefp vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzb_rmn7         zb_n7      zb_unsel7        vrefm vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

xzb_vp           vcmi         zb_topp      phi2_npar      phi2_npar_b    vdd vss csd_tgate
xzb_vn           vcmi         zb_topn      phi2_npar      phi2_npar_b    vdd vss csd_tgate
xzb_gp           sump         zb_topp      phi1_par       phi1_par_b     vdd vss csd_tgate
xzb_gn           sumn         zb_topn      phi1_par       phi1_par_b     vdd vss csd_tgate

* ============================================================================
* Estimated wire loads
* ============================================================================
* summing nodes and outputs
cw_sump          sump           vss    10f
cw_sumn          sumn           vss    10f
cw_ap            ap             vss    5f
cw_an            an             vss    5f

* plates
cw_x1_p          x1_p           vss    3f
cw_x1_n          x1_n           vss    3f
cw_x1_tp         x1_topp        vss    5f
cw_x1_tn         x1_topn        vss    5f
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
cw_z1_tp         z1_topp        vss    5f
cw_z1_tn         z1_topn        vss    5f
cw_z1_p0         z1_p0          vss    2f
cw_z1_p1         z1_p1          vss    2f
cw_z1_p2         z1_p2          vss    2f
cw_z1_p3         z1_p3          vss    2f
cw_z1_p4         z1_p4          vss    2f
cw_z1_p5         z1_p5          vss    2f
cw_z1_p6         z1_p6          vss    2f
cw_z1_p7         z1_p7          vss    2f
cw_z1_n0         z1_n0          vss    2f
cw_z1_n1         z1_n1          vss    2f
cw_z1_n2         z1_n2          vss    2f
cw_z1_n3         z1_n3          vss    2f
cw_z1_n4         z1_n4          vss    2f
cw_z1_n5         z1_n5          vss    2f
cw_z1_n6         z1_n6          vss    2f
cw_z1_n7         z1_n7          vss    2f
cw_za_tp         za_topp        vss    5f
cw_za_tn         za_topn        vss    5f
cw_za_p0         za_p0          vss    2f
cw_za_p1         za_p1          vss    2f
cw_za_p2         za_p2          vss    2f
cw_za_p3         za_p3          vss    2f
cw_za_p4         za_p4          vss    2f
cw_za_p5         za_p5          vss    2f
cw_za_p6         za_p6          vss    2f
cw_za_p7         za_p7          vss    2f
cw_za_n0         za_n0          vss    2f
cw_za_n1         za_n1          vss    2f
cw_za_n2         za_n2          vss    2f
cw_za_n3         za_n3          vss    2f
cw_za_n4         za_n4          vss    2f
cw_za_n5         za_n5          vss    2f
cw_za_n6         za_n6          vss    2f
cw_za_n7         za_n7          vss    2f
cw_zb_tp         zb_topp        vss    5f
cw_zb_tn         zb_topn        vss    5f
cw_zb_p0         zb_p0          vss    2f
cw_zb_p1         zb_p1          vss    2f
cw_zb_p2         zb_p2          vss    2f
cw_zb_p3         zb_p3          vss    2f
cw_zb_p4         zb_p4          vss    2f
cw_zb_p5         zb_p5          vss    2f
cw_zb_p6         zb_p6          vss    2f
cw_zb_p7         zb_p7          vss    2f
cw_zb_n0         zb_n0          vss    2f
cw_zb_n1         zb_n1          vss    2f
cw_zb_n2         zb_n2          vss    2f
cw_zb_n3         zb_n3          vss    2f
cw_zb_n4         zb_n4          vss    2f
cw_zb_n5         zb_n5          vss    2f
cw_zb_n6         zb_n6          vss    2f
cw_zb_n7         zb_n7          vss    2f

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
cw_par           par            vss    5f
cw_parb          parb           vss    5f
cw_phi2_par      phi2_par       vss    5f
cw_phi2d_par     phi2d_par      vss    5f
cw_phi1_npar     phi1_npar      vss    5f
cw_phi1d_npar    phi1d_npar     vss    5f
cw_phi2_npar     phi2_npar      vss    5f
cw_phi2d_npar    phi2d_npar     vss    5f
cw_phi1_par      phi1_par       vss    5f
cw_phi1d_par     phi1d_par      vss    5f
cw_phi2_par_b    phi2_par_b     vss    5f
cw_phi2d_par_b   phi2d_par_b    vss    5f
cw_phi1_npar_b   phi1_npar_b    vss    5f
cw_phi1d_npar_b  phi1d_npar_b   vss    5f
cw_phi2_npar_b   phi2_npar_b    vss    5f
cw_phi2d_npar_b  phi2d_npar_b   vss    5f
cw_phi1_par_b    phi1_par_b     vss    5f
cw_phi1d_par_b   phi1d_par_b    vss    5f

.ends csd_int2
