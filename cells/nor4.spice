* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt nor4 a b c d y vdd vss
XPA stack_a a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB stack_b b stack_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPC stack_c c stack_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD y d stack_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
