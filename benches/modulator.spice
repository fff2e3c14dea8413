coqui-sigma whole modulator with a DC input
* ----------------------------------------------------------------------------
* modulator.spice  whole modulator, DC input, logic co-simulated
* ----------------------------------------------------------------------------

.include $ROOT/design/csd_int1.spice
.include $ROOT/design/csd_int2.spice
.include $ROOT/design/csd_quantizer.spice
.include $ROOT/design/csd_modulator.spice
.include $ROOT/benches/csd_phases.inc
.include $ROOT/benches/csd_dwa_cosim.inc

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* every source ramps from zero with no initial condition, so the CMFB loops,
* the latches and the logic all have to start by themselves
vvdd   vdd_src   0 pwl(0 0 1u {vdd})
rvdd   vdd_src   vdd 1
vvrefp vrefp_src 0 pwl(0 0 1u 1.4)
rvrefp vrefp_src vrefp 100
vvcm   vcm_src   0 pwl(0 0 1u 0.9)
rvcm   vcm_src   vcm 100
vvrefm vrefm_src 0 pwl(0 0 1u 0.4)
rvrefm vrefm_src vrefm 100

* 1 uA bias drawn from the bench supply, so its power is in the VDD term
ibias  vdd iref 1u
ribias vdd iref 100meg

* differential input through 1 kOhm per side
vvinp vinp_src 0 pwl(0 0 1u {0.9 + vin/2})
rvinp vinp_src vinp 1k
vvinn vinn_src 0 pwl(0 0 1u {0.9 - vin/2})
rvinn vinn_src vinn 1k

* ----------------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------------

xmod vinp vinn vrefp vrefm vcm iref phi1 phi1d phi2 phi2d rst
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 par
+ t0 t1 t2 t3 t4 t5 t6 t7 x1p x1n ap an vdd 0 csd_modulator

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.options klu
.tran {tclk/128} {144*tclk}

.control
save vdd_src vrefp_src vrefm_src vcm_src vinp_src vinn_src vinp vinn vrefp vrefm vcm vdd ap an x1p x1n code0 code1 code2 code3
+ i(vvdd) i(vvrefp) i(vvrefm) i(vvcm) xmod.vcmi xmod.xint1.xota.tail xmod.xint1.xota.tailc
run

* start-up: OTA1 tail headroom over reset and the first 8 cycles, and Vcmi
* from cycle 3, after the supply ramp has charged its decoupling
let tail_vsd = v(xmod.xint1.xota.tailc) - v(xmod.xint1.xota.tail)
meas tran ota1_tail_vsd_v min tail_vsd from=2u to=93.75u
meas tran vcmi_v avg v(xmod.vcmi) from=10u to=93.75u
meas tran vcmi_max max v(xmod.vcmi) from=10u to=93.75u
meas tran vcmi_min min v(xmod.vcmi) from=10u to=93.75u
let vcmi_swing_mv = (vcmi_max - vcmi_min) * 1e3
print ota1_tail_vsd_v vcmi_v vcmi_swing_mv

* averages over the measured cycles, 16 to 143
meas tran vdd_v   avg v(vdd_src)   from=62.5u to=562.5u
meas tran vrefp_v avg v(vrefp_src) from=62.5u to=562.5u
meas tran vrefm_v avg v(vrefm_src) from=62.5u to=562.5u
meas tran vcm_v   avg v(vcm_src)   from=62.5u to=562.5u
meas tran vdd_i   avg i(vvdd)      from=62.5u to=562.5u
meas tran vrefp_i avg i(vvrefp)    from=62.5u to=562.5u
meas tran vrefm_i avg i(vvrefm)    from=62.5u to=562.5u
meas tran vcm_i   avg i(vvcm)      from=62.5u to=562.5u
let vin_diff = v(vinp_src) - v(vinn_src)
meas tran vin     find vin_diff    at=562u

echo "vin $&vin" > modulator_averages.txt
echo "vdd_v $&vdd_v" >> modulator_averages.txt
echo "vrefp_v $&vrefp_v" >> modulator_averages.txt
echo "vrefm_v $&vrefm_v" >> modulator_averages.txt
echo "vcm_v $&vcm_v" >> modulator_averages.txt
echo "vdd_i $&vdd_i" >> modulator_averages.txt
echo "vrefp_i $&vrefp_i" >> modulator_averages.txt
echo "vrefm_i $&vrefm_i" >> modulator_averages.txt
echo "vcm_i $&vcm_i" >> modulator_averages.txt

* record on a grid of 128 points a cycle
linearize v(ap) v(an) v(x1p) v(x1n) v(vinp) v(vinn) v(vrefp) v(vrefm) v(vcm) v(code0) v(code1) v(code2) v(code3) v(vdd)
let a = v(ap) - v(an)
let x1 = v(x1p) - v(x1n)
let x = v(vinp) - v(vinn)
let ref = v(vrefp) - v(vrefm)
let supply = v(vdd)
let a_cm = (v(ap) + v(an))/2 - v(vcm)
let x1_cm = (v(x1p) + v(x1n))/2 - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata modulator_record.txt a x1 x ref code0 code1 code2 code3 supply a_cm x1_cm
.endc
.end
