calibrate_quantizer: comparator thresholds of csd_quantizer on a staircase of A, and the references

* ----------------------------------------------------------------------------
* quantizer.spice  quantizer thresholds and reference fixture
* ----------------------------------------------------------------------------

.include $ROOT/benches/csd_supplies.inc
.include $ROOT/benches/csd_phases.inc
.include $ROOT/design/csd_quantizer.spice

* the quantizer bench's tolerance, without which decisions near a threshold
* come out wrong
.options reltol=1e-4

* ============================================================================
* A
* ============================================================================
* The driver writes vap and van, one level a cycle about Vcm, changed 20 ns
* after phi1 rises. The loop's own common mode at the decision differs from
* Vcm, so these thresholds hold at Vcm only. 150 kOhm per side stands for
* OTA2 in its summing phase, as in the quantizer bench.
rap ap_src ap 150k
ran an_src an 150k

* ============================================================================
* Quantizer, loaded by the logic's inputs
* ============================================================================
xquant ap an vrefp vrefm phi1 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 csd_quantizer

xload0 t0 tb0 vdd 0 csd_inv
xload1 t1 tb1 vdd 0 csd_inv
xload2 t2 tb2 vdd 0 csd_inv
xload3 t3 tb3 vdd 0 csd_inv
xload4 t4 tb4 vdd 0 csd_inv
xload5 t5 tb5 vdd 0 csd_inv
xload6 t6 tb6 vdd 0 csd_inv
xload7 t7 tb7 vdd 0 csd_inv

.control
set wr_singlescale
set wr_vecnames

* references as the DACs see them, the ladder loading the 100 Ohm sources
op
let vref_v = v(vrefp) - v(vrefm)
print vref_v

save t0 t1 t2 t3 t4 t5 t6 t7
tran 1n $&tstop 0 20n
wrdata quantizer.dat t0 t1 t2 t3 t4 t5 t6 t7
.endc

.end
