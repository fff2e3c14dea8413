* ----------------------------------------------------------------------------
* csd_int2.spice  second integrator with noise-coupling branches
* ----------------------------------------------------------------------------

.subckt csd_int2 x1p x1n vinp vinn ap an fbp fbn
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 par
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d rst vdd vss

* ============================================================================
* Core
* ============================================================================
xcore x1p x1n vinp vinn ap an fbp fbn sump sumn cmc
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
+ csd_int2_core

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
xnand_phi2_par   phi2   par    phi2_par_b  vdd vss csd_nand2
xinv_phi2_par    phi2_par_b phi2_par  vdd vss csd_inv
xnand_phi2_npar  phi2   parb   phi2_npar_b  vdd vss csd_nand2
xinv_phi2_npar   phi2_npar_b phi2_npar  vdd vss csd_inv
xnand_phi2d_par   phi2d  par    phi2d_par_b  vdd vss csd_nand2
xinv_phi2d_par    phi2d_par_b phi2d_par  vdd vss csd_inv
xnand_phi2d_npar  phi2d  parb   phi2d_npar_b  vdd vss csd_nand2
xinv_phi2d_npar   phi2d_npar_b phi2d_npar  vdd vss csd_inv
xnand_phi1_par   phi1   par    phi1_par_b  vdd vss csd_nand2
xinv_phi1_par    phi1_par_b phi1_par  vdd vss csd_inv
xnand_phi1_npar  phi1   parb   phi1_npar_b  vdd vss csd_nand2
xinv_phi1_npar   phi1_npar_b phi1_npar  vdd vss csd_inv
xnand_phi1d_par   phi1d  par    phi1d_par_b  vdd vss csd_nand2
xinv_phi1d_par    phi1d_par_b phi1d_par  vdd vss csd_inv
xnand_phi1d_npar  phi1d  parb   phi1d_npar_b  vdd vss csd_nand2
xinv_phi1d_npar   phi1d_npar_b phi1d_npar  vdd vss csd_inv

* ============================================================================
* DAC gates
* ============================================================================
* input array, phase 2 and sel0
xdac_nand0        phi2d          sel0_0      dac_sel_b0      vdd vss csd_nand2
xdac_inv0         dac_sel_b0      dac_sel0        vdd vss csd_inv
xdac_nor0         phi2db         sel0_0      dac_unsel0      vdd vss csd_nor2
xdac_invu0        dac_unsel0      dac_unsel_b0      vdd vss csd_inv
xdac_nand1        phi2d          sel0_1      dac_sel_b1      vdd vss csd_nand2
xdac_inv1         dac_sel_b1      dac_sel1        vdd vss csd_inv
xdac_nor1         phi2db         sel0_1      dac_unsel1      vdd vss csd_nor2
xdac_invu1        dac_unsel1      dac_unsel_b1      vdd vss csd_inv
xdac_nand2        phi2d          sel0_2      dac_sel_b2      vdd vss csd_nand2
xdac_inv2         dac_sel_b2      dac_sel2        vdd vss csd_inv
xdac_nor2         phi2db         sel0_2      dac_unsel2      vdd vss csd_nor2
xdac_invu2        dac_unsel2      dac_unsel_b2      vdd vss csd_inv
xdac_nand3        phi2d          sel0_3      dac_sel_b3      vdd vss csd_nand2
xdac_inv3         dac_sel_b3      dac_sel3        vdd vss csd_inv
xdac_nor3         phi2db         sel0_3      dac_unsel3      vdd vss csd_nor2
xdac_invu3        dac_unsel3      dac_unsel_b3      vdd vss csd_inv
xdac_nand4        phi2d          sel0_4      dac_sel_b4      vdd vss csd_nand2
xdac_inv4         dac_sel_b4      dac_sel4        vdd vss csd_inv
xdac_nor4         phi2db         sel0_4      dac_unsel4      vdd vss csd_nor2
xdac_invu4        dac_unsel4      dac_unsel_b4      vdd vss csd_inv
xdac_nand5        phi2d          sel0_5      dac_sel_b5      vdd vss csd_nand2
xdac_inv5         dac_sel_b5      dac_sel5        vdd vss csd_inv
xdac_nor5         phi2db         sel0_5      dac_unsel5      vdd vss csd_nor2
xdac_invu5        dac_unsel5      dac_unsel_b5      vdd vss csd_inv
xdac_nand6        phi2d          sel0_6      dac_sel_b6      vdd vss csd_nand2
xdac_inv6         dac_sel_b6      dac_sel6        vdd vss csd_inv
xdac_nor6         phi2db         sel0_6      dac_unsel6      vdd vss csd_nor2
xdac_invu6        dac_unsel6      dac_unsel_b6      vdd vss csd_inv
xdac_nand7        phi2d          sel0_7      dac_sel_b7      vdd vss csd_nand2
xdac_inv7         dac_sel_b7      dac_sel7        vdd vss csd_inv
xdac_nor7         phi2db         sel0_7      dac_unsel7      vdd vss csd_nor2
xdac_invu7        dac_unsel7      dac_unsel_b7      vdd vss csd_inv

* z^-1 array, phase 1 and sel0
xz1_nand0        phi1d          sel0_0      z1_sel_b0      vdd vss csd_nand2
xz1_inv0         z1_sel_b0      z1_sel0        vdd vss csd_inv
xz1_nor0         phi1db         sel0_0      z1_unsel0      vdd vss csd_nor2
xz1_invu0        z1_unsel0      z1_unsel_b0      vdd vss csd_inv
xz1_nand1        phi1d          sel0_1      z1_sel_b1      vdd vss csd_nand2
xz1_inv1         z1_sel_b1      z1_sel1        vdd vss csd_inv
xz1_nor1         phi1db         sel0_1      z1_unsel1      vdd vss csd_nor2
xz1_invu1        z1_unsel1      z1_unsel_b1      vdd vss csd_inv
xz1_nand2        phi1d          sel0_2      z1_sel_b2      vdd vss csd_nand2
xz1_inv2         z1_sel_b2      z1_sel2        vdd vss csd_inv
xz1_nor2         phi1db         sel0_2      z1_unsel2      vdd vss csd_nor2
xz1_invu2        z1_unsel2      z1_unsel_b2      vdd vss csd_inv
xz1_nand3        phi1d          sel0_3      z1_sel_b3      vdd vss csd_nand2
xz1_inv3         z1_sel_b3      z1_sel3        vdd vss csd_inv
xz1_nor3         phi1db         sel0_3      z1_unsel3      vdd vss csd_nor2
xz1_invu3        z1_unsel3      z1_unsel_b3      vdd vss csd_inv
xz1_nand4        phi1d          sel0_4      z1_sel_b4      vdd vss csd_nand2
xz1_inv4         z1_sel_b4      z1_sel4        vdd vss csd_inv
xz1_nor4         phi1db         sel0_4      z1_unsel4      vdd vss csd_nor2
xz1_invu4        z1_unsel4      z1_unsel_b4      vdd vss csd_inv
xz1_nand5        phi1d          sel0_5      z1_sel_b5      vdd vss csd_nand2
xz1_inv5         z1_sel_b5      z1_sel5        vdd vss csd_inv
xz1_nor5         phi1db         sel0_5      z1_unsel5      vdd vss csd_nor2
xz1_invu5        z1_unsel5      z1_unsel_b5      vdd vss csd_inv
xz1_nand6        phi1d          sel0_6      z1_sel_b6      vdd vss csd_nand2
xz1_inv6         z1_sel_b6      z1_sel6        vdd vss csd_inv
xz1_nor6         phi1db         sel0_6      z1_unsel6      vdd vss csd_nor2
xz1_invu6        z1_unsel6      z1_unsel_b6      vdd vss csd_inv
xz1_nand7        phi1d          sel0_7      z1_sel_b7      vdd vss csd_nand2
xz1_inv7         z1_sel_b7      z1_sel7        vdd vss csd_inv
xz1_nor7         phi1db         sel0_7      z1_unsel7      vdd vss csd_nor2
xz1_invu7        z1_unsel7      z1_unsel_b7      vdd vss csd_inv

* array a, phase 1, not par, sel1
xza_nand0        phi1d_npar     sel1_0      za_sel_b0      vdd vss csd_nand2
xza_inv0         za_sel_b0      za_sel0        vdd vss csd_inv
xza_nor0         phi1d_npar_b   sel1_0      za_unsel0      vdd vss csd_nor2
xza_invu0        za_unsel0      za_unsel_b0      vdd vss csd_inv
xza_nand1        phi1d_npar     sel1_1      za_sel_b1      vdd vss csd_nand2
xza_inv1         za_sel_b1      za_sel1        vdd vss csd_inv
xza_nor1         phi1d_npar_b   sel1_1      za_unsel1      vdd vss csd_nor2
xza_invu1        za_unsel1      za_unsel_b1      vdd vss csd_inv
xza_nand2        phi1d_npar     sel1_2      za_sel_b2      vdd vss csd_nand2
xza_inv2         za_sel_b2      za_sel2        vdd vss csd_inv
xza_nor2         phi1d_npar_b   sel1_2      za_unsel2      vdd vss csd_nor2
xza_invu2        za_unsel2      za_unsel_b2      vdd vss csd_inv
xza_nand3        phi1d_npar     sel1_3      za_sel_b3      vdd vss csd_nand2
xza_inv3         za_sel_b3      za_sel3        vdd vss csd_inv
xza_nor3         phi1d_npar_b   sel1_3      za_unsel3      vdd vss csd_nor2
xza_invu3        za_unsel3      za_unsel_b3      vdd vss csd_inv
xza_nand4        phi1d_npar     sel1_4      za_sel_b4      vdd vss csd_nand2
xza_inv4         za_sel_b4      za_sel4        vdd vss csd_inv
xza_nor4         phi1d_npar_b   sel1_4      za_unsel4      vdd vss csd_nor2
xza_invu4        za_unsel4      za_unsel_b4      vdd vss csd_inv
xza_nand5        phi1d_npar     sel1_5      za_sel_b5      vdd vss csd_nand2
xza_inv5         za_sel_b5      za_sel5        vdd vss csd_inv
xza_nor5         phi1d_npar_b   sel1_5      za_unsel5      vdd vss csd_nor2
xza_invu5        za_unsel5      za_unsel_b5      vdd vss csd_inv
xza_nand6        phi1d_npar     sel1_6      za_sel_b6      vdd vss csd_nand2
xza_inv6         za_sel_b6      za_sel6        vdd vss csd_inv
xza_nor6         phi1d_npar_b   sel1_6      za_unsel6      vdd vss csd_nor2
xza_invu6        za_unsel6      za_unsel_b6      vdd vss csd_inv
xza_nand7        phi1d_npar     sel1_7      za_sel_b7      vdd vss csd_nand2
xza_inv7         za_sel_b7      za_sel7        vdd vss csd_inv
xza_nor7         phi1d_npar_b   sel1_7      za_unsel7      vdd vss csd_nor2
xza_invu7        za_unsel7      za_unsel_b7      vdd vss csd_inv

* array b, phase 1, par, sel1
xzb_nand0        phi1d_par      sel1_0      zb_sel_b0      vdd vss csd_nand2
xzb_inv0         zb_sel_b0      zb_sel0        vdd vss csd_inv
xzb_nor0         phi1d_par_b    sel1_0      zb_unsel0      vdd vss csd_nor2
xzb_invu0        zb_unsel0      zb_unsel_b0      vdd vss csd_inv
xzb_nand1        phi1d_par      sel1_1      zb_sel_b1      vdd vss csd_nand2
xzb_inv1         zb_sel_b1      zb_sel1        vdd vss csd_inv
xzb_nor1         phi1d_par_b    sel1_1      zb_unsel1      vdd vss csd_nor2
xzb_invu1        zb_unsel1      zb_unsel_b1      vdd vss csd_inv
xzb_nand2        phi1d_par      sel1_2      zb_sel_b2      vdd vss csd_nand2
xzb_inv2         zb_sel_b2      zb_sel2        vdd vss csd_inv
xzb_nor2         phi1d_par_b    sel1_2      zb_unsel2      vdd vss csd_nor2
xzb_invu2        zb_unsel2      zb_unsel_b2      vdd vss csd_inv
xzb_nand3        phi1d_par      sel1_3      zb_sel_b3      vdd vss csd_nand2
xzb_inv3         zb_sel_b3      zb_sel3        vdd vss csd_inv
xzb_nor3         phi1d_par_b    sel1_3      zb_unsel3      vdd vss csd_nor2
xzb_invu3        zb_unsel3      zb_unsel_b3      vdd vss csd_inv
xzb_nand4        phi1d_par      sel1_4      zb_sel_b4      vdd vss csd_nand2
xzb_inv4         zb_sel_b4      zb_sel4        vdd vss csd_inv
xzb_nor4         phi1d_par_b    sel1_4      zb_unsel4      vdd vss csd_nor2
xzb_invu4        zb_unsel4      zb_unsel_b4      vdd vss csd_inv
xzb_nand5        phi1d_par      sel1_5      zb_sel_b5      vdd vss csd_nand2
xzb_inv5         zb_sel_b5      zb_sel5        vdd vss csd_inv
xzb_nor5         phi1d_par_b    sel1_5      zb_unsel5      vdd vss csd_nor2
xzb_invu5        zb_unsel5      zb_unsel_b5      vdd vss csd_inv
xzb_nand6        phi1d_par      sel1_6      zb_sel_b6      vdd vss csd_nand2
xzb_inv6         zb_sel_b6      zb_sel6        vdd vss csd_inv
xzb_nor6         phi1d_par_b    sel1_6      zb_unsel6      vdd vss csd_nor2
xzb_invu6        zb_unsel6      zb_unsel_b6      vdd vss csd_inv
xzb_nand7        phi1d_par      sel1_7      zb_sel_b7      vdd vss csd_nand2
xzb_inv7         zb_sel_b7      zb_sel7        vdd vss csd_inv
xzb_nor7         phi1d_par_b    sel1_7      zb_unsel7      vdd vss csd_nor2
xzb_invu7        zb_unsel7      zb_unsel_b7      vdd vss csd_inv

.ends csd_int2
