* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt fast_buffer_2_long f_in f_out vdd vss
XP1A fm f_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP1B fm f_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1A fm f_in vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.225
XN1B fm f_in vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.225
XP2A f_out fm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.225
XP2B f_out fm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.225
XN2A f_out fm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2B f_out fm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
