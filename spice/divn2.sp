.subckt divn2 vdd vss clk n1 n0 rst out tog
* reset complement and clock gate, the masters stay open in reset
xmn1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xmp1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xmn2 ckb clk gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two in series, light load on the mixer
xmn3 gate rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as xmn2
xmp2 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp3 ckb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reset only
xmn4 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, four gate loads at 43 MHz
xmp4 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges

* program decode
xmn5 n1b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static program bit
xmp5 n1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static program bit

* q0+ = not(q0 n1b + out (n1 + n0)), reset clears each slave while the clock is held low
xmnq0g1 q0m ckb sk vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; clocked, next to the master node
xmnq0g2 sk q0 sa vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two or three in series
xmnq0g3 sa n1b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmnq0g2, static
xmnq0g4 sk out sb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmnq0g2
xmnq0g5 sb n1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmnq0g2, static
xmnq0g6 sb n0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmnq0g2, static
xmpq0g1 sc q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; three or four in series
xmpq0g2 sc n1b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmpq0g1, static
xmpq0g3 sd out sc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmpq0g1
xmpq0g4 se n1 sc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmpq0g1, static
xmpq0g5 sd n0 se vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmpq0g1, static
xmpq0g6 q0m ck sd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xmpq0g1, clocked, next to the master node
xmnq02 q0mo q0m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives the slave gate
xmpq02 q0mo q0m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmnq03 q0m q0mo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, a three-pmos writer still wins at ff_cold
xmpq03 q0m q0mo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, as the nmos
xmnq04 q0s ck q0mo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave open while the clock is high
xmpq04 q0s ckb q0mo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the nmos
xmnq05 q0 q0s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the next flop and its own keeper
xmpq05 q0 q0s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmnq06 q0s q0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, a three-pmos writer still wins at ff_cold
xmpq06 q0s q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, as the nmos
xmpq0r q0s rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, overrides the long keeper

* out+ = q0
xmnq11 q1m ckb q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master open while the clock is low
xmpq11 q1m ck q0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the nmos
xmnq12 q1mo q1m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives the slave gate
xmpq12 q1mo q1m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmnq13 q1m q1mo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, a three-pmos writer still wins at ff_cold
xmpq13 q1m q1mo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, as the nmos
xmnq14 q1s ck q1mo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave open while the clock is high
xmpq14 q1s ckb q1mo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the nmos
xmnq15 out q1s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; q1 is the output, drives the pfd, the toggle and wire
xmpq15 out q1s vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; twice the nmos for equal edges
xmnq16 q1s out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, a three-pmos writer still wins at ff_cold
xmpq16 q1s out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, as the nmos
xmpq1r q1s rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, overrides the long keeper

* toggle for the logic on each rising out edge
xmn11 outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, clock complement for the toggle
xmp11 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmpt1 tstackp tog vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, clocked inverter samples the output
xmpt2 tm out tstackp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the other pmos, open while the clock is low
xmnt1 tm outb tstackn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two in series
xmnt2 tstackn tog vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the other nmos
xmnt3 tmo tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives the slave gate
xmpt3 tmo tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmnt4 tm tmo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, a three-pmos writer still wins at ff_cold
xmpt4 tm tmo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, as the nmos
xmnt5 ts out tmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave open while the clock is high
xmpt5 ts outb tmo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the nmos
xmnt6 tog ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives a logic flop input and 5 fF of wire
xmpt6 tog ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmnt7 ts tog vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, a three-pmos writer still wins at ff_cold
xmpt7 ts tog vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, as the nmos
xmptr ts rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, overrides the long keeper

* wire loads
cw_rstb rstb vss 2f
cw_ckb ckb vss 1.5f
cw_gate gate vss 0.2f
cw_ck ck vss 1.5f
cw_n1b n1b vss 0.5f
cw_sk sk vss 0.3f
cw_sa sa vss 0.2f
cw_sb sb vss 0.3f
cw_sc sc vss 0.3f
cw_sd sd vss 0.3f
cw_se se vss 0.2f
cw_q0m q0m vss 0.5f
cw_q0mo q0mo vss 0.5f
cw_q0s q0s vss 0.5f
cw_q0 q0 vss 1.5f
cw_q1m q1m vss 0.5f
cw_q1mo q1mo vss 0.5f
cw_q1s q1s vss 0.5f
cw_outb outb vss 0.5f
cw_tm tm vss 0.5f
cw_tmo tmo vss 0.5f
cw_ts ts vss 0.5f
cw_tstackp tstackp vss 0.2f
cw_tstackn tstackn vss 0.2f
.ends divn2
