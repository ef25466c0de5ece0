* a select inverter whose NMOS lost its source and body
.subckt select_inverter qb q vdd vss
XP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN q qb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
