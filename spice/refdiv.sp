.subckt refdiv vdd vss rst ref ref2 ref3
* reset complement
xmnr rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static
xmpr rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos

* squarer, a long-channel preamp keeps crowbar current low on the slow sine
xmn1 pre ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel limits crowbar current near mid-supply
xmp1 pre ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, wider to centre the threshold

* schmitt trigger, its hysteresis keeps a noisy edge from double clocking
xmp2 pa pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice minimum
xmp3 sx pre pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmp2
xmn2 sx pre na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two in series
xmn3 na pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmn2
xmn4 na sx vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, feedback sets the upper threshold
xmp4 pa sx vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, feedback sets the lower threshold
* clock gate, the clock is held low in reset so that the first reference edge after release is the first count
xmn5 ckb sx gate vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice minimum
xmn5r gate rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmn5
xmp5 ckb sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal to the nmos pair for equal edges
xmp5r ckb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, reset only
xmn6 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, six gate loads at 32 MHz
xmp6 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges

* divide by 2, reset clears ref2, so the first reference edge raises it
xmph1 hstackp ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, clocked inverter samples the output
xmph2 hm ck hstackp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the other pmos, open while the clock is low
xmnh1 hm ckb hstackn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two in series
xmnh2 hstackn ref2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the other nmos
xmnh3 hmo hm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives the slave gate
xmph3 hmo hm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmnh4 hm hmo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, a three-pmos writer still wins at ff_cold
xmph4 hm hmo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, as the nmos
xmnh5 hs ck hmo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave open while the clock is high
xmph5 hs ckb hmo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the nmos
xmnh6 ref2 hs vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the pfd input and wire
xmph6 ref2 hs vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; twice the nmos for equal edges
xmnh7 hs ref2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, a three-pmos writer still wins at ff_cold
xmph7 hs ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, as the nmos
xmphr hs rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, overrides the long keeper

* divide by 3, q0+ = nor(q0, ref3) and ref3+ = q0, self-correcting from any state; reset sets q0 and clears ref3,
* so the first reference edge raises ref3 together with ref2 and both loops make their first comparison at once
xmp7 sp q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series, clocked nor writes the master node
xmp8 sq ref3 sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmp7
xmp9 q0m ck sq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmp7, clocked, next to the master node
xmn7 q0m ckb sn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; clocked, next to the master node
xmn8 sn q0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; two in series
xmn9 sn ref3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn8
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
xmnq0r q0s rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, overrides the long keeper
xmnq11 q1m ckb q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, master open while the clock is low
xmpq11 q1m ck q0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the nmos
xmnq12 q1mo q1m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives the slave gate
xmpq12 q1mo q1m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmnq13 q1m q1mo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, a three-pmos writer still wins at ff_cold
xmpq13 q1m q1mo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, as the nmos
xmnq14 q1s ck q1mo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, slave open while the clock is high
xmpq14 q1s ckb q1mo vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, as the nmos
xmnq15 ref3 q1s vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives the pfd input and wire
xmpq15 ref3 q1s vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; twice the nmos for equal edges
xmnq16 q1s ref3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, a three-pmos writer still wins at ff_cold
xmpq16 q1s ref3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long keeper, as the nmos
xmpq1r q1s rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, overrides the long keeper

* wire loads
cw_rstb rstb vss 2f
cw_gate gate vss 0.2f
cw_pre pre vss 0.5f
cw_pa pa vss 0.2f
cw_na na vss 0.2f
cw_sx sx vss 0.8f
cw_ckb ckb vss 2f
cw_ck ck vss 2f
cw_hm hm vss 0.5f
cw_hmo hmo vss 0.5f
cw_hs hs vss 0.5f
cw_hstackp hstackp vss 0.2f
cw_hstackn hstackn vss 0.2f
cw_sp sp vss 0.2f
cw_sq sq vss 0.2f
cw_sn sn vss 0.3f
cw_q0m q0m vss 0.5f
cw_q0mo q0mo vss 0.5f
cw_q0s q0s vss 0.5f
cw_q0 q0 vss 1f
cw_q1m q1m vss 0.5f
cw_q1mo q1mo vss 0.5f
cw_q1s q1s vss 0.5f
.ends refdiv
