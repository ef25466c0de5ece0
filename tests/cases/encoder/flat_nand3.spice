* boundary gate as a flat extraction writes it, with a port list continued
.subckt nand3 a b c y
+ vdd vss
X0 vdd a y vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=0.15
X1 y b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.063 pd=0.72 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 vdd c y vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=0.15
X3 stack_a a vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=0.15
X4 stack_b b stack_a vss sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.063 ps=0.72 w=0.42 l=0.15
X5 y c stack_b vss sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 c y 1.2e-16
Cw1 a_10_20# vss 3.0e-17
.ends nand3
