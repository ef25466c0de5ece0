kind = "analog"

[[corner]]
name = "tt_27C"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_n40C"
process = "ss"
vdd = 1.8
temp = -40
