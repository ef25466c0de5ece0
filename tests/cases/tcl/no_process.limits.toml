# ss_125C has no process
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27C"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_125C"
vdd = 1.8
temp = 125
