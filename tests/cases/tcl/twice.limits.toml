# tt_27C is listed twice
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27C"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_125C"
process = "ss"
vdd = 1.8
temp = 125

[[corner]]
name = "tt_27C"
process = "tt"
vdd = 1.8
temp = 27
