* the tiny stage with no value on C6
.subckt tiny s2 f2 hb1 vdd vss
X0 s2 sm1 vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X1 hb1 s2 vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
C0 s2 vss 2f
C1 s2 sm1 0.5f
C2 vdd s2 3e-16
C3 sm1 vss 1.2f
C4 sm1 sm1 4f
C5 f2 xfast1_fm 2.5e-16
C6 f2 vss
C7 xfast1_fm vdd 0.6f
C8 fz1 f2 1e-16
C9 fz1 vss 0.9f
C10 hb1 vss 0.35f
C11 s20 vss 7f
.ends tiny
