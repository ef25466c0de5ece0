* two devices and unequal wiring, with a net b2 whose name starts like b
.subckt tiny a b b2 vdd vss
X0 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.5 l=0.15
X1 b a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=1 l=0.15
C0 a b 1.5e-16
C1 b vss 2.5f
C2 b vdd 0.4e-15
C3 a vss 7e-16
C4 b2 vss 9f
C5 vdd b2 3e-16
.ends tiny
