* a code inverter whose NMOS lost its source and body
.subckt code_inverter a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN y a sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
