.subckt keeper_pulldown_1 weak vdd vss
XKW weak vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.O
.ends
