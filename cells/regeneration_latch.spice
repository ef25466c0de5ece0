* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt regeneration_latch s_out f_in fz sm weak fb vdd vss
* keeper, its pull-down weakened by a keeper_pulldown leaf on weak
XKP fb s_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKN fb s_out weak vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* transmission gate, closed once the stop has arrived
XTN sm f_in fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP sm fz fb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
