.subckt refdiv vdd vss ref ref2 ref3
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
xmn5 ck sx vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives three flop clock inputs
xmp5 ck sx vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; twice the nmos for equal edges

* divide by 2
x2 vdd vss q2b ck vss ref2 q2b dffr

* divide by 3, self-correcting from any state
x30 vdd vss d0 ck vss ref3 q0b dffr
x31 vdd vss ref3 ck vss q1 q1b dffr
xmn6 d0 ref3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 32 MHz logic
xmn7 d0 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 32 MHz logic
xmp6 stack1 ref3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice minimum
xmp7 d0 q1 stack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmp6

* wire loads
cw_pre pre vss 0.5f
cw_pa pa vss 0.2f
cw_na na vss 0.2f
cw_sx sx vss 0.8f
cw_ck ck vss 3f
cw_q2b q2b vss 0.8f
cw_d0 d0 vss 0.5f
cw_q0b q0b vss 0.3f
cw_q1 q1 vss 0.8f
cw_q1b q1b vss 0.3f
cw_stack1 stack1 vss 0.2f
.ends refdiv
