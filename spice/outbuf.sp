.subckt outbuf vdd vss in out

* two stages, fan-out about six each
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; about 3 fF input on ring 2's tap
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; half the pmos width for equal edges
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; under 60 ps edges into 100 fF
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; under 60 ps edges into 100 fF

* wire loads
cw_mid mid vss 1f
.ends outbuf
