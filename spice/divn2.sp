.subckt divn2 vdd vss clk n1 n0 rst out tog
* static flops throughout, because a tspc node leaks away in a 24 ns half period at fast
* process and 125 C

* first 2/3 cell on the input clock: a+ = nor(a, b), b+ = a.mod.p, m+ = a.mod
xa1 vdd vss da1 clk rst a1 a1b dffr
xb1 vdd vss db1 clk rst b1 b1b dffr
xm1 vdd vss dm1 clk rst m1 m1b dffr
xmn1a da1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, state logic
xmn1b da1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp1a stack1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice minimum
xmp1b da1 b1 stack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the other pmos
xmn2a db1 a1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, swallow logic
xmn2b db1 modpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp2a stack2 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice minimum
xmp2b db1 modpb stack2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the other pmos
xmn3a dm1 a1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, modulus logic
xmn3b dm1 modb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp3a stack3 a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, twice minimum
xmp3b dm1 modb stack3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the other pmos
xmn4a modpb mod1 stack4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two in series, swallow when n0 is set
xmn4b stack4 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp4a modpb mod1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp4b modpb n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmn5 modb mod1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp5 modb mod1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* second cell divides by 2 and returns the modulus once a cycle
xa2 vdd vss a2b a1 rst a2 a2b dffr
xm2 vdd vss a2 a1 rst m2 m2b dffr

* range extension, the first cell sees a steady modulus when n1 is clear
xmn6a mod1 m2b stack6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two in series, static program bit
xmn6b stack6 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp6a mod1 m2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp6b mod1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* output buffer
xmn7 outb m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp7 outb m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmn8 out outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the pfd input, the toggle flop and wire
xmp8 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the nmos for equal edges

* toggle for the logic
xtog vdd vss togb out rst tog togb dffr

* wire loads
cw_da1 da1 vss 0.5f
cw_db1 db1 vss 0.5f
cw_dm1 dm1 vss 0.5f
cw_a1 a1 vss 2f
cw_a1b a1b vss 1f
cw_b1 b1 vss 0.5f
cw_b1b b1b vss 0.2f
cw_m1 m1 vss 0.8f
cw_m1b m1b vss 0.2f
cw_modpb modpb vss 0.5f
cw_modb modb vss 0.5f
cw_mod1 mod1 vss 0.8f
cw_stack1 stack1 vss 0.2f
cw_stack2 stack2 vss 0.2f
cw_stack3 stack3 vss 0.2f
cw_stack4 stack4 vss 0.2f
cw_stack6 stack6 vss 0.2f
cw_a2 a2 vss 0.5f
cw_a2b a2b vss 0.5f
cw_m2 m2 vss 0.3f
cw_m2b m2b vss 0.8f
cw_outb outb vss 0.5f
cw_togb togb vss 0.5f
.ends divn2
