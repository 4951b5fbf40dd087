.subckt divn1_flop vdd vss ck rst a b q
* clocked nor, transparent while ck is low
xmp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three pmos in series must charge x within half a period
xmp2 n2 b n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmp1
xmp3 x ck n2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmp1, next to x so the stack cannot share charge into it
xmn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, single device pulls down
xmn2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, single device pulls down

* precharged stage
xmp4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; precharge within the low half period
xmn3 y x n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series discharge y early in the high phase
xmn4 n3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmn3

* output stage
xmp5 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the next nor and the complement gate
xmn5 q ck n4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series, clocked device next to q against charge sharing
xmn6 n4 y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn5
xmn7 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds q low while the clock is stopped

* wire loads
cw_n1 n1 vss 0.2f
cw_n2 n2 vss 0.2f
cw_x x vss 0.8f
cw_y y vss 0.8f
cw_n3 n3 vss 0.2f
cw_n4 n4 vss 0.2f
.ends divn1_flop

.subckt divn1_cell vdd vss clkb rst rstb p modin cob modout
* cell clock
xmn1 ck clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives twelve clocked gates with sharp edges
xmp1 ck clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nmos for equal edges

* modulus decode
xmn2 modb modin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one gate load
xmp2 modb modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, rises in the low phase
xmn3 modpb modin n5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series
xmn4 n5 p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn3, static program bit
xmp3 modpb modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp4 modpb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static program bit

* state a, swallow b, modulus m
xa vdd vss ck rst a b a divn1_flop
xb vdd vss ck rst cob modpb b divn1_flop
xm vdd vss ck rst cob modb modout divn1_flop

* output clock complement, held high in reset so the next cell's clock stops low
xmn5 cob a n6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two in series drive the next cell clock inverter
xmn6 n6 rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmn5
xmp5 cob a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; rises as fast as the nmos pair falls
xmp6 cob rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reset only

* wire loads
cw_ck ck vss 3f
cw_modb modb vss 0.5f
cw_modpb modpb vss 0.5f
cw_n5 n5 vss 0.2f
cw_a a vss 1.5f
cw_b b vss 1f
cw_n6 n6 vss 0.2f
.ends divn1_cell

.subckt divn1 vdd vss clk n3 n2 n1 n0 rst out tog
* reset complement
xmn1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xmp1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static

* input gate, stopped high in reset
xmn2 clkb clk stack1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, sets the clk load near 3 fF
xmn3 stack1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmn2
xmp2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal to the nmos for a centred threshold
xmp3 clkb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reset only

* 2/3 chain, fastest cell first
x1 vdd vss clkb rst rstb n0 m2 cb1 m1 divn1_cell
x2 vdd vss cb1 rst rstb n1 m3 cb2 m2 divn1_cell
x3 vdd vss cb2 rst rstb n2 m4 cb3 m3 divn1_cell
x4 vdd vss cb3 rst rstb n3 vdd cb4 m4 divn1_cell

* output buffer
xmn4 outb m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on the modulus node
xmp4 outb m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmn5 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the pfd input, the toggle flop and wire
xmp5 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the nmos for equal edges

* toggle for the logic
xtog vdd vss togb out rst tog togb dffr

* wire loads
cw_rstb rstb vss 3f
cw_clkb clkb vss 1f
cw_stack1 stack1 vss 0.2f
cw_cb1 cb1 vss 1f
cw_cb2 cb2 vss 1f
cw_cb3 cb3 vss 1f
cw_cb4 cb4 vss 0.3f
cw_m1 m1 vss 0.8f
cw_m2 m2 vss 1f
cw_m3 m3 vss 1f
cw_m4 m4 vss 1f
cw_outb outb vss 0.5f
cw_togb togb vss 0.5f
.ends divn1
