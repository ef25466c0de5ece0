* tap gate that places a leaf no file defines
.subckt tap_gate s_out en qb vdd vss
Xnand s_out en qb vdd vss nand_leaf
.ends
