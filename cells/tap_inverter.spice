* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt tap_inverter s_out qb vdd vss
XP qb s_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN qb s_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
