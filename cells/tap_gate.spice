* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt tap_gate s_out en qb vdd vss
XPS qb s_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPE qb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNE qb en stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS stack s_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
