* ----------------------------------------------------------------------------
* csd_quantizer.spice  9-level flash quantizer on the reference ladder
* ----------------------------------------------------------------------------

.subckt csd_quantizer ap an vrefp vrefm phi1 t0 t1 t2 t3 t4 t5 t6 t7 vdd vss

* ============================================================================
* Reference ladder
* ============================================================================

xladder vrefp vrefm r1 r3 r5 r7 r9 r11 r13 r15 vss csd_ladder

* ============================================================================
* Input filter
* ============================================================================

* Each input gets four tap capacitors behind about 5 kOhm, the ladder's
* capacitance per comparator gate, so that kickback moves the signal and
* reference pairs alike and cancels at every threshold. Without them the gate
* charge drawn as the tails fall pulls the signal common mode away from the
* ladder's and shifts the outer thresholds by hundreds of mV.
xfiltp  ap ap_local vss sky130_fd_pr__res_high_po w=1.41 l=20
xfiltn  an an_local vss sky130_fd_pr__res_high_po w=1.41 l=20
xholdp1 ap_local vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xholdp2 ap_local vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xholdp3 ap_local vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xholdp4 ap_local vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xholdn1 an_local vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xholdn2 an_local vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xholdn3 an_local vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xholdn4 an_local vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ============================================================================
* Latch clock
* ============================================================================

* three inversions of phi1, so the comparators evaluate while phi1 is low
xclka phi1   phi1b  vdd vss csd_inv
xclkb phi1b  phi1bb vdd vss csd_inv

* One inverter drives all eight tails on purpose. Its edge of about 1.4 ns
* lengthens the integration phase, and with four in parallel the decisions
* 125 mV from a threshold came out wrong at ngspice's default tolerances.
xclkc phi1bb latch  vdd vss csd_inv

* ============================================================================
* Comparators
* ============================================================================

* t_j trips at -0.875 + 0.25 j V, with each reference pair symmetric about
* tap 8 so that both pairs sit at the same common mode
*          ap       an       rp  rn  latch q
xcmp0      ap_local an_local r1  r15 latch t0 vdd vss csd_comparator
xcmp1      ap_local an_local r3  r13 latch t1 vdd vss csd_comparator
xcmp2      ap_local an_local r5  r11 latch t2 vdd vss csd_comparator
xcmp3      ap_local an_local r7  r9  latch t3 vdd vss csd_comparator
xcmp4      ap_local an_local r9  r7  latch t4 vdd vss csd_comparator
xcmp5      ap_local an_local r11 r5  latch t5 vdd vss csd_comparator
xcmp6      ap_local an_local r13 r3  latch t6 vdd vss csd_comparator
xcmp7      ap_local an_local r15 r1  latch t7 vdd vss csd_comparator

* ============================================================================
* Wire loads
* ============================================================================

* estimates for lines that run along the comparator row
cwire_ap    ap_local vss 20f
cwire_an    an_local vss 20f
cwire_latch latch    vss 15f
cwire_r1    r1       vss 5f
cwire_r3    r3       vss 5f
cwire_r5    r5       vss 5f
cwire_r7    r7       vss 5f
cwire_r9    r9       vss 5f
cwire_r11   r11      vss 5f
cwire_r13   r13      vss 5f
cwire_r15   r15      vss 5f

.ends csd_quantizer
