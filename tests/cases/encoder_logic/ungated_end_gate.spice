* an end gate that lost its done devices, so hb32 follows s_out alone
.subckt end_gate s_out done hb vdd vss
XPS hb s_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNS hb s_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
