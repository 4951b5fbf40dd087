.subckt mixer_dff vdd vss d clk ckb q
* master, transparent while clk is low
xmn1 m1 ckb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum transmission gate
xmp1 m1 clk d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum transmission gate, clk direct so it shuts first at the rising edge
xmn2 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, latch node kept light for a short regeneration time
xmp2 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos, trip point near mid-supply
xmn3 mf m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper as strong as the forward inverter, it regenerates
xmp3 mf m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos, trip point near mid-supply
xmn4 m1 clk mf vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; feedback gate wider than minimum, it is in the loop
xmp4 m1 ckb mf vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn4

* slave, transparent while clk is high
xmn5 s1 clk m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum transmission gate
xmp5 s1 ckb m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum transmission gate
xmn6 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives the next flop input and its keeper
xmp6 q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos, trip point near mid-supply
xmn7 sf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper as strong as the forward inverter, it regenerates
xmp7 sf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos, trip point near mid-supply
xmn8 s1 ckb sf vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; feedback gate wider than minimum, it is in the loop
xmp8 s1 clk sf vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; as xmn8

* wire loads
cw_m1 m1 vss 0.5f
cw_m2 m2 vss 0.6f
cw_mf mf vss 0.4f
cw_s1 s1 vss 0.5f
cw_sf sf vss 0.4f
.ends mixer_dff

.subckt mixer_sampler vdd vss d clk sample
* tspc sampler, clocked devices sit next to the dynamic nodes against charge sharing
xmp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, charge x in the low half period
xmp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmp1
xmn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light load on ring 1's tap
xmp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, precharge has half a period
xmn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, strong so the output glitch stays small
xmn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmn2
xmp4 sb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum, pulls the sample high
xmn4 sb clk n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, two in series kept weak against the glitch
xmn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as xmn4
xmn6 sample sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, isolates the dynamic node from the transmission gate
xmp6 sample sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos, trip point near mid-supply

* wire loads
cw_n1 n1 vss 0.2f
cw_x x vss 0.6f
cw_y y vss 0.6f
cw_n2 n2 vss 0.2f
cw_sb sb vss 0.8f
cw_n3 n3 vss 0.2f
.ends mixer_sampler

.subckt mixer vdd vss d clk q
* tspc sampler
xs vdd vss d clk sample mixer_sampler

* retiming flops on the next two ring-2 edges
xmn7 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, one local inverter for both flops
xmp7 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xr1 vdd vss sample clk ckb retime1 mixer_dff
xr2 vdd vss retime1 clk ckb retime2 mixer_dff

* output buffer
xmn8 qb retime2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmp8 qb retime2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmn9 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; drives divn2's clock input and wire
xmp9 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 ; twice the nmos for equal edges

* wire loads
cw_sample sample vss 0.6f
cw_ckb ckb vss 1.5f
cw_retime1 retime1 vss 0.8f
cw_retime2 retime2 vss 0.6f
cw_qb qb vss 0.4f
.ends mixer
