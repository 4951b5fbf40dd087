.subckt divn1_cell vdd vss ck rst rstb p mi a m
* state a, a+ = nor(a, m p)
xmp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three pmos in series must charge x within half a period
xmp2 n2 m n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmp1
xmp3 n2 p n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmp1, static program bit
xmp4 x ck n2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmp1, next to x so the stack cannot share charge into it
xmn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, x has half a period to fall
xmn2 x m n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two in series with the static bit
xmn3 n3 p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static program bit
xmp5 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; precharge within the low half period
xmn4 y x foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; discharges y early in the high phase
xmn5 foot ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shared by both flops of the cell, carries two discharges
xmp6 a y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; a is also the next cell's clock, about 12 fF
xmn6 a ck n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series, clocked device next to a against charge sharing
xmn7 n4 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmn6
xmn8 a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, clears a while the clock is stopped low

* modulus, mb+ = nand(a, mi)
xmp7 n5 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; either pmos charges xm through the clocked one
xmp8 n5 mi vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmp7
xmp9 xm ck n5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; clocked, next to xm
xmn9 xm a n6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series
xmn10 n6 mi vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn9
xmp10 ym ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; precharge within the low half period
xmn11 ym xm foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; discharges ym through the shared clocked device
xmp11 mb ym vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the modulus inverter only
xmn12 mb ck n7 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series, clocked device next to mb
xmn13 n7 ym vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn12
xmp12 mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, sets mb while the clock is stopped low
xmn14 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; in the first cell this is the output, about 10 fF
xmp14 m mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; twice the nmos for equal edges

* wire loads
cw_n1 n1 vss 0.2f
cw_n2 n2 vss 0.3f
cw_n3 n3 vss 0.2f
cw_x x vss 0.8f
cw_y y vss 0.8f
cw_foot foot vss 0.5f
cw_n4 n4 vss 0.2f
cw_n5 n5 vss 0.3f
cw_xm xm vss 0.6f
cw_n6 n6 vss 0.2f
cw_ym ym vss 0.6f
cw_n7 n7 vss 0.2f
cw_mb mb vss 0.6f
.ends divn1_cell

.subckt divn1_last vdd vss ck rst rstb p a m
* state a, a+ = nor(a, m p)
xmp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three pmos in series must charge x within half a period
xmp2 n2 m n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmp1
xmp3 n2 p n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmp1, static program bit
xmp4 x ck n2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmp1, next to x so the stack cannot share charge into it
xmn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, x has half a period to fall
xmn2 x m n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two in series with the static bit
xmn3 n3 p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static program bit
xmp5 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; precharge within the low half period
xmn4 y x foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; discharges y early in the high phase
xmn5 foot ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; shared by both flops of the cell, carries two discharges
xmp6 a y vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives only the cell's own gates
xmn6 a ck n4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series, clocked device next to a against charge sharing
xmn7 n4 y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn6
xmn8 a rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, clears a while the clock is stopped low

* modulus, mb+ = not a
xmp7 n5 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series charge xm within half a period
xmp8 xm ck n5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmp7
xmn9 xm a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp10 ym ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; precharge within the low half period
xmn11 ym xm foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; discharges ym through the shared clocked device
xmp11 mb ym vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the modulus inverter only
xmn12 mb ck n7 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series, clocked device next to mb
xmn13 n7 ym vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn12
xmp12 mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, sets mb while the clock is stopped low
xmn14 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives two gate pairs
xmp14 m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges

* wire loads
cw_n1 n1 vss 0.2f
cw_n2 n2 vss 0.3f
cw_n3 n3 vss 0.2f
cw_x x vss 0.8f
cw_y y vss 0.8f
cw_foot foot vss 0.5f
cw_n4 n4 vss 0.2f
cw_n5 n5 vss 0.3f
cw_xm xm vss 0.6f
cw_ym ym vss 0.6f
cw_n7 n7 vss 0.2f
cw_mb mb vss 0.6f
.ends divn1_last

.subckt divn1_input vdd vss clk rst p mi rstb a m
* reset complement and clock gate, the chain clock stops low in reset
xmn1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xmp1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xmn2 ckb clk gate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, sets the clk load near 3 fF
xmn3 gate rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmn2
xmp2 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal to the nmos for a centred threshold
xmp3 ckb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reset only
xmn4 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the first cell's eight clocked gates, about 12 fF
xmp4 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nmos for equal edges

* first 2/3 cell
x1 vdd vss ck rst rstb p mi a m divn1_cell

* wire loads
cw_ckb ckb vss 1f
cw_gate gate vss 0.2f
cw_ck ck vss 3f
.ends divn1_input

.subckt divn1 vdd vss clk n3 n2 n1 n0 rst out tog
* reset complement, clock gate and first cell
xin vdd vss clk rst n0 m2 rstb a1 out divn1_input

* rest of the 2/3 chain, each cell clocked by the state of the one before
x2 vdd vss a1 rst rstb n1 m3 a2 m2 divn1_cell
x3 vdd vss a2 rst rstb n2 m4 a3 m3 divn1_cell
x4 vdd vss a3 rst rstb n3 a4 m4 divn1_last

* toggle for the logic, static through the long low phase of out
xmp5 tstack tog vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series charge tx while out is low
xmp6 tx out tstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmp5
xmn5 tx tog vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp7 ty out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, precharge has the whole low phase
xmn6 ty tx tfoot vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series discharge ty early in the pulse
xmn7 tfoot out vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn6
xmp8 tog ty vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a logic flop input and 5 fF of wire
xmn8 tog out tout vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series, clocked device next to tog
xmn9 tout ty vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn8
xmp9 tog tx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper holds tog high, weaker than the stage it follows
xmn10 tog tx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper holds tog low, as xmp9
xmn11 tog rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, overrides the long keeper

* wire loads
cw_rstb rstb vss 3f
cw_a1 a1 vss 2f
cw_a2 a2 vss 2f
cw_a3 a3 vss 2f
cw_a4 a4 vss 0.5f
cw_m2 m2 vss 1f
cw_m3 m3 vss 1f
cw_m4 m4 vss 1f
cw_tstack tstack vss 0.2f
cw_tx tx vss 0.6f
cw_ty ty vss 0.5f
cw_tfoot tfoot vss 0.2f
cw_tout tout vss 0.2f
.ends divn1
