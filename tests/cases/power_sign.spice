power sum sign with a delivering and an absorbing source
* ----------------------------------------------------------------------------
* power_sign.spice  known load on two sources, both current directions
* ----------------------------------------------------------------------------

* 1.8 V delivers 10 uA into 180 kOhm
vsupply a 0 dc 1.8
rload a 0 180k

* 0.4 V absorbs 1 uA pushed in by a current source
vsink b 0 dc 0.4
ipush 0 b dc 1u

.tran 1u 10u
.control
run
meas tran supply_i avg i(vsupply) from=1u to=9u
meas tran sink_i avg i(vsink) from=1u to=9u
echo "supply_i $&supply_i" > power_sign.txt
echo "sink_i $&sink_i" >> power_sign.txt
.endc
.end
