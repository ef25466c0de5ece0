* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt nor3 a b c y vdd vss
XPA stack_a a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB stack_b b stack_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC y c stack_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
