kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27C"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "nokit_27C"
process = "nokit"
vdd = 1.8
temp = 27
