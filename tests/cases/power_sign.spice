power sum sign with delivering and absorbing sources
* ----------------------------------------------------------------------------
* power_sign.spice  known loads on three sources, both current directions
* ----------------------------------------------------------------------------

* 1.8 V supply delivers 10 uA into 180 kOhm
vsupply a 0 dc 1.8
rload a 0 180k

* 1.4 V reference delivers 1 uA into 1.4 MOhm
vsource c 0 dc 1.4
rsource c 0 1.4meg

* 0.4 V reference absorbs 1 uA pushed in by a current source
vsink b 0 dc 0.4
ipush 0 b dc 1u

.tran 1u 10u
.control
run
meas tran supply_i avg i(vsupply) from=1u to=9u
meas tran source_i avg i(vsource) from=1u to=9u
meas tran sink_i avg i(vsink) from=1u to=9u
echo "supply_i $&supply_i" > power_sign.txt
echo "source_i $&source_i" >> power_sign.txt
echo "sink_i $&sink_i" >> power_sign.txt
.endc
.end
