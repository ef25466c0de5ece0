* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt select_inverter qb q vdd vss
XP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
