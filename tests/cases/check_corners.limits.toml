kind = "analog"
kit = "sky130"

# CORNERS
[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "no_temp"
process = "ss"
vdd = 1.62
res = "high"

[[corner]]
name = "quoted_vdd"
process = "ss"
vdd = "1.62"
temp = -40

[[corner]]
name = "foreign_res"
process = "ss"
vdd = 1.62
temp = -40
res = "wcs"

[[corner]]
name = "twice"
process = "ff"
vdd = 1.98
temp = 125

[[corner]]
name = "twice"
process = "ff"
vdd = 1.98
temp = 85

# OUTPUT CURRENT
[[spec]]
name = "slow_cold"
figure = "dc.iout_min_ua"
