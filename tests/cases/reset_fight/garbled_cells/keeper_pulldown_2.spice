.subckt keeper_pulldown_2 weak vdd vss
XKN weak vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
.ends
