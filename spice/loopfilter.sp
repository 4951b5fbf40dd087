.subckt loopfilter vctrl vss r_l=16 ca_w=110 ca_units=1 cb_w=20
xr vctrl za vss sky130_fd_pr__res_xhigh_po w=1 l={r_l} ; same type as the pump reference resistor, so icp*r tracks over corners
xca1 za vss sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_w} m={ca_units} ; stacked with xca2, 4 ff/um2; no mos cap, it would deplete in the window
xca2 za vss sky130_fd_pr__cap_mim_m3_2 w={ca_w} l={ca_w} m={ca_units}
xcb vctrl vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_w} ; ripple pole, ca/cb >= 20 for 55 deg at both ends of the gain spread

* wire loads
cw_za za vss 2f
.ends loopfilter
