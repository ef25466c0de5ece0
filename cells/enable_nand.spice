* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt enable_nand start done enb vdd vss
XPS enb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD enb done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND enb done stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS stack start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
