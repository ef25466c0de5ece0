* Written by cells/write_cells.tcl from cells/variants.tcl
.subckt transmission_mux lower upper sel selb out vdd vss
XNU out sel upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPU out selb upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNL out selb lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPL out sel lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
