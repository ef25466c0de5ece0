# a kit this tool has no models for
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt_27C"
process = "tt"
vdd = 1.8
temp = 27
