* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt enable_driver enb en vdd vss
XPA en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPB en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
