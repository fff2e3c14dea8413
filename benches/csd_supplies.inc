* ----------------------------------------------------------------------------
* csd_supplies.inc  bench supply, references and bias current
* ----------------------------------------------------------------------------

vvdd vdd_src 0 dc {vdd}
rvdd vdd_src vdd 1
vvrefp vrefp_src 0 dc 1.4
rvrefp vrefp_src vrefp 100
vvcm vcm_src 0 dc 0.9
rvcm vcm_src vcm 100
vvrefm vrefm_src 0 dc 0.4
rvrefm vrefm_src vrefm 100

* 1 uA bias with a 100 MOhm source resistance
ibias vdd iref 1u
ribias vdd iref 100meg
