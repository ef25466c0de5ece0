.subckt freeze_buffer_2 s_in fz sm s_out vdd vss
XPF sm s_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNI sm s_in stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNF stack fz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO s_out sm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNO s_out sm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
