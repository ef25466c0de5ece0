* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt isolation_inverter_2 f_in fz vdd vss
XPA fz f_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB fz f_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNA fz f_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB fz f_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
