* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt code_nor a b y vdd vss
XPA stack a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB y b stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
