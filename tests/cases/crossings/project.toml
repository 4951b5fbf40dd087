[[spec]]
name = "cp_buffer_1v3"
figure = "cp.buffer_error_1v3_mv"
max = 10
unit = "mV"

[[spec]]
name = "bias_follower_room"
figure = "bias.follower_room_mv"
min = 250
unit = "mV"

[[spec]]
name = "icp_r"
figure = "bias.icp_r_error_pct"
max = 10
unit = "%"

[[spec]]
name = "mixer_mtbf"
figure = "mixer.log10_mtbf_years"
min = 1

[[spec]]
name = "pfd_window"
figure = "pfd_slip.pfd_offset_error_ps"
min = -50
max = 50
unit = "ps"

[[spec]]
name = "pfd_stretch"
figure = "pfd_slip.pfd_failures"
max = -1
stretch = true

[[spec]]
name = "bias_follower_room_cold"
figure = "bias.follower_room_mv"
min = 250
at = {temp = [-40]}
