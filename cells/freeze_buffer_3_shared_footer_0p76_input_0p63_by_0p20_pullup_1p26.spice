* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt freeze_buffer_3_shared_footer_0p76_input_0p63_by_0p20_pullup_1p26 s_in fz sm s_out vdd vss
* freeze inverter, pull-down starved by the footer
XPFA sm s_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XPFB sm s_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XNIA sm s_in stack vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.2
XNIB sm s_in stack vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.2
XNIC sm s_in stack vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.2
XNF stack fz vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.15

* forward inverter
XPO s_out sm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNO s_out sm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
