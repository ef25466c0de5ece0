* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt end_gate s_out done hb vdd vss
XPS hb s_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD hb done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND hb done stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS stack s_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
