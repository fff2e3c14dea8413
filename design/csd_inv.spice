* ----------------------------------------------------------------------------
* csd_inv.spice  inverter for phase and select drivers
* ----------------------------------------------------------------------------

.subckt csd_inv a y vdd vss
* 2:1 for roughly equal edges; minimum length for speed
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends csd_inv
