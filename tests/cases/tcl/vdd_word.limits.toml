# vdd is a word, not a number
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_27C"
process = "tt"
vdd = "nominal"
temp = 27
