* The gated-tap encoder of the first release and its leaves, for the boundary-gate study
.subckt tdc_encoder qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31 start done en code0 code1 code2 code3 code4 code5 vdd vss
xselect1 qb1 q1 vdd vss select_inverter
xselect3 qb3 q3 vdd vss select_inverter
xselect5 qb5 q5 vdd vss select_inverter
xselect7 qb7 q7 vdd vss select_inverter
xselect9 qb9 q9 vdd vss select_inverter
xselect11 qb11 q11 vdd vss select_inverter
xselect13 qb13 q13 vdd vss select_inverter
xselect15 qb15 q15 vdd vss select_inverter
xselect17 qb17 q17 vdd vss select_inverter
xselect19 qb19 q19 vdd vss select_inverter
xselect21 qb21 q21 vdd vss select_inverter
xselect23 qb23 q23 vdd vss select_inverter
xselect25 qb25 q25 vdd vss select_inverter
xselect27 qb27 q27 vdd vss select_inverter
xselect29 qb29 q29 vdd vss select_inverter
xselect31 qb31 code5 vdd vss select_inverter
xmux_bit0_level1_0 qb0 qb2 q1 qb1 bit0_level1_0 vdd vss transmission_mux
xmux_bit0_level1_1 qb4 qb6 q5 qb5 bit0_level1_1 vdd vss transmission_mux
xmux_bit0_level1_2 qb8 qb10 q9 qb9 bit0_level1_2 vdd vss transmission_mux
xmux_bit0_level1_3 qb12 qb14 q13 qb13 bit0_level1_3 vdd vss transmission_mux
xmux_bit0_level1_4 qb16 qb18 q17 qb17 bit0_level1_4 vdd vss transmission_mux
xmux_bit0_level1_5 qb20 qb22 q21 qb21 bit0_level1_5 vdd vss transmission_mux
xmux_bit0_level1_6 qb24 qb26 q25 qb25 bit0_level1_6 vdd vss transmission_mux
xmux_bit0_level1_7 qb28 qb30 q29 qb29 bit0_level1_7 vdd vss transmission_mux
xmux_bit0_level2_0 bit0_level1_0 bit0_level1_1 q3 qb3 bit0_level2_0 vdd vss transmission_mux
xmux_bit1_level1_0 qb1 qb5 q3 qb3 bit1_level1_0 vdd vss transmission_mux
xmux_bit0_level2_1 bit0_level1_2 bit0_level1_3 q11 qb11 bit0_level2_1 vdd vss transmission_mux
xmux_bit1_level1_1 qb9 qb13 q11 qb11 bit1_level1_1 vdd vss transmission_mux
xmux_bit0_level2_2 bit0_level1_4 bit0_level1_5 q19 qb19 bit0_level2_2 vdd vss transmission_mux
xmux_bit1_level1_2 qb17 qb21 q19 qb19 bit1_level1_2 vdd vss transmission_mux
xmux_bit0_level2_3 bit0_level1_6 bit0_level1_7 q27 qb27 bit0_level2_3 vdd vss transmission_mux
xmux_bit1_level1_3 qb25 qb29 q27 qb27 bit1_level1_3 vdd vss transmission_mux
xmux_bit0_level3_0 bit0_level2_0 bit0_level2_1 q7 qb7 bit0_level3_0 vdd vss transmission_mux
xmux_bit1_level2_0 bit1_level1_0 bit1_level1_1 q7 qb7 bit1_level2_0 vdd vss transmission_mux
xmux_bit2_level1_0 qb3 qb11 q7 qb7 bit2_level1_0 vdd vss transmission_mux
xmux_bit0_level3_1 bit0_level2_2 bit0_level2_3 q23 qb23 bit0_level3_1 vdd vss transmission_mux
xmux_bit1_level2_1 bit1_level1_2 bit1_level1_3 q23 qb23 bit1_level2_1 vdd vss transmission_mux
xmux_bit2_level1_1 qb19 qb27 q23 qb23 bit2_level1_1 vdd vss transmission_mux
xmux_tree0 bit0_level3_0 bit0_level3_1 q15 qb15 tree0 vdd vss transmission_mux
xmux_tree1 bit1_level2_0 bit1_level2_1 q15 qb15 tree1 vdd vss transmission_mux
xmux_tree2 bit2_level1_0 bit2_level1_1 q15 qb15 tree2 vdd vss transmission_mux
xmux_tree3 qb7 qb23 q15 qb15 tree3 vdd vss transmission_mux
xcode0 tree0 code5 code0 vdd vss code_nor
xcode1 tree1 code5 code1 vdd vss code_nor
xcode2 tree2 code5 code2 vdd vss code_nor
xcode3 tree3 code5 code3 vdd vss code_nor
xcode4 qb15 code5 code4 vdd vss code_nor
xenable start done enb vdd vss enable_nand
xdriver enb en vdd vss enable_driver
.ends
.subckt select_inverter qb q vdd vss
XP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt transmission_mux lower upper sel selb out vdd vss
XNU out sel upper vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPU out selb upper vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNL out selb lower vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPL out sel lower vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
.subckt code_nor a b y vdd vss
XPA stack a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPB y b stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt enable_nand start done enb vdd vss
XPS enb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD enb done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XND enb done stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS stack start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt enable_driver enb en vdd vss
XPA en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPB en enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
