[[corner]]
name = "tt_27C"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_125C"
process = "ss"
vdd = 3.3
temp = 125

[[corner]]
name = "ff_125C_rhigh"
process = "ff"
vdd = 3.3
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "trip_fall"
figure = "trip.fall_v"
min = 2.70
max = 2.90
