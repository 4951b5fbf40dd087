.subckt outbuf vdd vss in out

* four stages tapered by about 2.8
xmp1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 ; about 2 fF on ring 2's tap, which also clocks the mixer
xmn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 ; ratio 3 puts the threshold near mid-supply, so the tap's slow rise does not widen the output's high time
xmp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; 2.7 times stage 1
xmn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; ratio 3, the kit's pfet has about a third of the nfet's drive
xmp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=0.56 ps=21.16 ; 2.8 times stage 2
xmn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 nf=2 ad=0.462 as=0.957 pd=0.56 ps=7.76 ; 2.8 times stage 2
xmp4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.2 as=6.45 pd=1.12 ps=31.72 ; about 55 ps into 100 fF at tt, fingered to halve the drain junction
xmn4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 nf=2 ad=1.232 as=2.552 pd=0.56 ps=18.76 ; ratio 3.4 sets the fall equal to the rise at the output

* wire loads
cw_stage1 stage1 vss 1f
cw_stage2 stage2 vss 1.5f
cw_stage3 stage3 vss 2.5f
.ends outbuf
