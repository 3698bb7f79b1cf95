# Limits for the sizer tests: two corners and the rows that the sizer reads.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125

[[spec]]
name = "redundancy"
figure = "mc.redundancy_lsb"
min = 0
unit = "LSB"

[[spec]]
name = "fullscale"
figure = "fullscale.ifs"
min = 0.9
max = 1.1
unit = "mA"

[[spec]]
name = "noise"
figure = "noise.in_1mhz"
max = 30
unit = "pA/rtHz"

[[spec]]
name = "rout"
figure = "rout.rout_dc"
min = 1
unit = "MOhm"

[[spec]]
name = "linearity"
figure = "mc.linearity_pass"
min = 0.95
statistic = "mean"
corners = ["tt", "ss_hot"]

[[spec]]
name = "inl_worst"
figure = "mc.inl_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "dnl_worst"
figure = "mc.dnl_lsb"
max = 0.5
unit = "LSB"
