* ----------------------------------------------------------------------------
* csd_tgate.spice  transmission-gate switch for signal paths
* ----------------------------------------------------------------------------

.subckt csd_tgate a b en enb vdd vss
* minimum devices keep charge injection below 1 mV on 50 fF;
* equal widths so that their injection partly cancels
xn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends csd_tgate
