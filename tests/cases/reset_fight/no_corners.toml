kind = "analog"
kit = "sky130"

[[spec]]
name = "lsb"
figure = "line.lsb_ps"
unit = "ps"
min = 6
max = 30
