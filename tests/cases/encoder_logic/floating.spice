* an inverter whose NMOS gate is on a net that nothing drives
.subckt floating_inverter a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN y loose vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
