kind = "models"
kit = "sky130"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40

[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
