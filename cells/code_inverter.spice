* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt code_inverter a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
