* boundary gate with its first two ports swapped
.subckt nand3 b a c y vdd vss
XSa stack_a a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSb stack_b b stack_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSc y c stack_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
