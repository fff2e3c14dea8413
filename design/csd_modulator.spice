* ----------------------------------------------------------------------------
* csd_modulator.spice  noise-coupled modulator, analog top level
* ----------------------------------------------------------------------------

.subckt csd_modulator vinp vinn vrefp vrefm vcm iref
+ phi1 phi1d phi2 phi2d rst
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 par
+ t0 t1 t2 t3 t4 t5 t6 t7 x1p x1n ap an vdd vss

* bias and input common mode
xbias iref vbn vbnc vbp vbpc vcmi vdd vss csd_bias

* first integrator
xint1 vinp vinn x1p x1n x1p x1n
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d rst vdd vss csd_int1

* shared second integrator
xint2 x1p x1n vinp vinn ap an ap an
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 par
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d rst vdd vss csd_int2

* quantizer
xquant ap an vrefp vrefm phi1 t0 t1 t2 t3 t4 t5 t6 t7 vdd vss csd_quantizer

* wire loads between blocks
cwx1p x1p vss 10f
cwx1n x1n vss 10f
cwap ap vss 10f
cwan an vss 10f
cwvcmi vcmi vss 20f
.ends csd_modulator
