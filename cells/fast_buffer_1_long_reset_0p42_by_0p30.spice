* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt fast_buffer_1_long_reset_0p42_by_0p30 f_in f_out vdd vss
XP1 fm f_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN1 fm f_in vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.225
XP2 f_out fm vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.225
XN2 f_out fm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
.ends
