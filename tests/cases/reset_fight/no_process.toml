kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27C"
vdd = 1.8
temp = 27
