* ----------------------------------------------------------------------------
* csd_tgate.spice  transmission-gate switch for signal paths
* ----------------------------------------------------------------------------

.subckt csd_tgate a b en enb vdd vss
* Low-threshold devices: a minimum nfet_01v8/pfet_01v8 pair passed 0.85 to
* 0.9 V at about 400 kOhm at ss, 1.7 V, 0 C. This pair stays at or below
* 16 kOhm from 0.3 to 1.5 V there (20 kOhm budget, 1 ns on a 50 fF unit),
* and at about 2.4 kOhm near Vcmi, so one unit switch also serves a right
* plate of eight units (about 1 ns on 400 fF).
* The lengths are above minimum for leakage: with L = 0.35 on the pfet the
* floating -z^-2 plates drooped 0.8 mV a cycle at ff_hot, and about 0.2 mV
* with these (benches/switch.spice).
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.25 ad=0.232 as=0.232 pd=2.18 ps=2.18
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends csd_tgate
