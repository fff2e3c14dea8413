* ----------------------------------------------------------------------------
* csd_nor2.spice  two-input NOR for switch gating
* ----------------------------------------------------------------------------

.subckt csd_nor2 a b y vdd vss
* series pull-up, doubled against the inverter
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* parallel pull-down
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends csd_nor2
