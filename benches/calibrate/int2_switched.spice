calibrate_int2_switched: clocked ramps of A on the extracted I2 core

* ----------------------------------------------------------------------------
* int2_switched.spice  I2 calibration fixture, switched A ramps
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/benches/csd_phases.inc
.include $ROOT/design/csd_int2.spice
.include $ROOT/design/csd_quantizer.spice

* ============================================================================
* Device under test and its load, wired as in csd_modulator
* ============================================================================
* reset comes from the generated vreset, not from the phase file's rst
xbias iref vbn vbnc vbp vbpc vcmi vdd 0 csd_bias
xint2 x1p x1n vinp vinn ap an ap an
+ sel_high sel_high sel_high sel_high sel_low sel_low sel_low sel_low
+ sel_high sel_high sel_high sel_high sel_low sel_low sel_low sel_low par
+ vrefp vrefm vcm vcmi vbn vbnc vbp vbpc phi1 phi1d phi2 phi2d reset vdd 0 csd_int2
xquant ap an vrefp vrefm phi1 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 csd_quantizer

cwx1p  x1p  0 10f
cwx1n  x1n  0 10f
cwap   ap   0 10f
cwan   an   0 10f
cwvcmi vcmi 0 20f

* ============================================================================
* Fixed drives
* ============================================================================
* code 0 on both select words, so every DAC level is zero
vsel_high sel_high_src 0 dc {vdd}
rsel_high sel_high_src sel_high 1k
vsel_low  sel_low_src  0 dc 0
rsel_low  sel_low_src  sel_low 1k

* no input
vvinp vinp_src 0 dc 0.9
rvinp vinp_src vinp 1k
vvinn vinn_src 0 dc 0.9
rvinn vinn_src vinn 1k

* The generated lines drive reset (vreset into rreset), par (vpar into
* rpar) and x1 (vx1p and vx1n into rx1p and rx1n), and set tstop.
rreset reset_src reset 200
rpar   par_src   par   1k
rx1p   x1p_src   x1p   1k
rx1n   x1n_src   x1n   1k

* ============================================================================
* Run
* ============================================================================
.options klu

.control
set wr_singlescale
set wr_vecnames
save ap an
* tclk/64 moved F by 0.001% against tclk/128 in 17% less time
let tstep = tclk/64
tran $&tstep $&tstop
let adiff = v(ap) - v(an)
wrdata int2_switched.dat adiff
.endc

.end
