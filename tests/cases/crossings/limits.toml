[[spec]]
name = "cp_mismatch"
figure = "cp.mismatch_pct"
max = 3
unit = "%"

[[spec]]
name = "cp_mismatch_mc"
figure = "cp.mismatch_pct"
max = 3
samples = 10
unit = "%"

[[spec]]
name = "power"
figure = "cp.power_mw"
max = 20
corners = ["tt"]
reason = "held at the typical corner"

[[spec]]
name = "ring1_high"
figure = "blocks.ring1_high_mhz"
min = 480
unit = "MHz"
