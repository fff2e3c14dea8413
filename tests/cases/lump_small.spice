* small extracted subcircuit for the coupling lumping test
.subckt cell a b c vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a b 2e-15
Cw1 a c 3e-16
Cw2 b c 5e-16
Cw3 a vss 4e-15
Cw4 c vss 1e-16
.ends
