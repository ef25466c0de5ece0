[[corner]]
name = "tt_27C"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "hysteresis"
figure = "trip.hysteresis_v"
min = 0.05
max = 0.25
