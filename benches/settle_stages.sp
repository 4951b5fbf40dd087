* transistor stages around the behavioural rings and divn1, copied from the cells

.subckt settle_tap vdd vss in out
xmtp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the ring's tap inverter
xmtn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the ring's tap inverter
.ends settle_tap

.subckt settle_divn1_input vdd vss clk
* divn1's clock gate and buffer out of reset, the load that ring 1's tap sees
xmn2 ckb clk gate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in divn1
xmn3 gate vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in divn1, rstb high
xmp2 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in divn1
xmp3 ckb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in divn1, off
xmn4 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as in divn1
xmp4 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as in divn1
* the first cell's eight clocked gates
cck ck vss 12f

* wire loads
cw_ckb ckb vss 1f
cw_gate gate vss 0.2f
cw_ck ck vss 3f
.ends settle_divn1_input

.subckt settle_divn1_output vdd vss mb out
xmn14 out mb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; divn1's output inverter
xmp14 out mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; divn1's output inverter
.ends settle_divn1_output
