* a boundary gate that lost its stop-line devices, so it opens before the stop arrives
.subckt nand3 a b c y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNB y b stack_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA stack_a a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
