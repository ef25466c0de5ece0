* a tap gate that lost its en devices, so qb follows s_out alone
.subckt tap_gate s_out en qb vdd vss
XPS qb s_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNS qb s_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
