* The architecture's first mux tree, whose lower bits are selected by the code
* bits above them, kept to compare its energy with the encoder of cells/.
.subckt tdc_encoder qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 qb20 qb21 qb22 qb23 qb24 qb25 qb26 qb27 qb28 qb29 qb30 qb31 start done en code0 code1 code2 code3 code4 code5 vdd vss
xselect4 qb15 b4 vdd vss select_inverter
xmux_n3 qb7 qb23 b4 qb15 n3 vdd vss transmission_mux
xselect3 n3 b3 vdd vss select_inverter
xmux_n2_l0 qb3 qb11 b3 n3 n2_l0 vdd vss transmission_mux
xmux_n2_l1 qb19 qb27 b3 n3 n2_l1 vdd vss transmission_mux
xmux_n2 n2_l0 n2_l1 b4 qb15 n2 vdd vss transmission_mux
xselect2 n2 b2 vdd vss select_inverter
xmux_n1_l1_0 qb1 qb5 b2 n2 n1_l1_0 vdd vss transmission_mux
xmux_n1_l1_1 qb9 qb13 b2 n2 n1_l1_1 vdd vss transmission_mux
xmux_n1_l1_2 qb17 qb21 b2 n2 n1_l1_2 vdd vss transmission_mux
xmux_n1_l1_3 qb25 qb29 b2 n2 n1_l1_3 vdd vss transmission_mux
xmux_n1_l2_0 n1_l1_0 n1_l1_1 b3 n3 n1_l2_0 vdd vss transmission_mux
xmux_n1_l2_1 n1_l1_2 n1_l1_3 b3 n3 n1_l2_1 vdd vss transmission_mux
xmux_n1 n1_l2_0 n1_l2_1 b4 qb15 n1 vdd vss transmission_mux
xselect1 n1 b1 vdd vss select_inverter
xmux_n0_l1_0 qb0 qb2 b1 n1 n0_l1_0 vdd vss transmission_mux
xmux_n0_l1_1 qb4 qb6 b1 n1 n0_l1_1 vdd vss transmission_mux
xmux_n0_l1_2 qb8 qb10 b1 n1 n0_l1_2 vdd vss transmission_mux
xmux_n0_l1_3 qb12 qb14 b1 n1 n0_l1_3 vdd vss transmission_mux
xmux_n0_l1_4 qb16 qb18 b1 n1 n0_l1_4 vdd vss transmission_mux
xmux_n0_l1_5 qb20 qb22 b1 n1 n0_l1_5 vdd vss transmission_mux
xmux_n0_l1_6 qb24 qb26 b1 n1 n0_l1_6 vdd vss transmission_mux
xmux_n0_l1_7 qb28 qb30 b1 n1 n0_l1_7 vdd vss transmission_mux
xmux_n0_l2_0 n0_l1_0 n0_l1_1 b2 n2 n0_l2_0 vdd vss transmission_mux
xmux_n0_l2_1 n0_l1_2 n0_l1_3 b2 n2 n0_l2_1 vdd vss transmission_mux
xmux_n0_l2_2 n0_l1_4 n0_l1_5 b2 n2 n0_l2_2 vdd vss transmission_mux
xmux_n0_l2_3 n0_l1_6 n0_l1_7 b2 n2 n0_l2_3 vdd vss transmission_mux
xmux_n0_l3_0 n0_l2_0 n0_l2_1 b3 n3 n0_l3_0 vdd vss transmission_mux
xmux_n0_l3_1 n0_l2_2 n0_l2_3 b3 n3 n0_l3_1 vdd vss transmission_mux
xmux_n0 n0_l3_0 n0_l3_1 b4 qb15 n0 vdd vss transmission_mux
xselect31 qb31 code5 vdd vss select_inverter
xcode0 n0 code5 code0 vdd vss code_nor
xcode1 n1 code5 code1 vdd vss code_nor
xcode2 n2 code5 code2 vdd vss code_nor
xcode3 n3 code5 code3 vdd vss code_nor
xcode4 qb15 code5 code4 vdd vss code_nor
xenable start done enb vdd vss enable_nand
xdriver enb en vdd vss enable_driver
.ends
