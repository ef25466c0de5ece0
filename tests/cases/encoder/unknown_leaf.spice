* boundary gate that places a leaf no file defines
.subckt nand3 a b c y vdd vss
Xnand a b c y vdd vss nand_leaf
.ends
