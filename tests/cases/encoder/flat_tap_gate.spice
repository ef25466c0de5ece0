* tap gate as a flat extraction writes it, with a port list continued
.subckt tap_gate s_out en qb
+ vdd vss
X0 vdd en qb vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=0.15
X1 qb s_out vdd vdd sky130_fd_pr__pfet_01v8 ad=0.063 pd=0.72 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 qb en stack vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=0.15
X3 stack s_out vss vss sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 en qb 1.2e-16
Cw1 a_10_20# vss 3.0e-17
.ends tap_gate
