.subckt ring vdd vss en fast vctrl vbn vbp range1 range0 band7 band6 band5 band4 band3 band2 band1 band0 tap4 tap3 tap2 tap1 tap0

* enable
xmpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter
xmpfast fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmnfast fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter

* bias taps, filtered
xrfp vbp vbpf vss sky130_fd_pr__res_high_po w=0.5 l=60 ; about 40 kohm, with xcfp a 20 MHz pole
xcfp vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; filter cap, keeps ring kicks off the shared vbp
xrfn vbn vbnf vss sky130_fd_pr__res_high_po w=0.5 l=60 ; about 40 kohm, with xcfn a 20 MHz pole
xcfn vbnf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; filter cap, keeps ring kicks off the shared vbn

* fixed share, an lvt vgs across high_po
xmfi fy vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one bias unit into the vgs device
xmf1 fy fx vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt leaves the follower 0.3 V of drain room at ss; its vgs falls about 5 % from -40 to 125 C
xmf2 vq fy fx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; flipped follower, lvt and wide so it needs little gate room
xrfix fx fxs vss sky130_fd_pr__res_high_po w=0.5 l=41.7 ; about 28 kohm, 22 uA at tt; same type as the vctrl resistor, so kvco over f is a resistor ratio
xmfs fxs en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cuts the share when disabled, under 2 mV drop
xmfyo fy enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the follower off when disabled

* share rising with temperature, a weak-inversion vgs difference across high_po
xmqi qa vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one bias unit into the diode
xmqa qa qa vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; weak-inversion diode, 0.5 uA a square
xmqb vq qa qx vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16 ; sixteen diodes wide, about 85 mV of vgs difference at 22 uA
xrq qx qxs vss sky130_fd_pr__res_high_po w=1 l=10.7 ; about 3.9 kohm, same type as the other shares
xmqs qxs en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cuts the share when disabled

* both shares reach the headers and footers through a filter below 20 kHz, because their noise and the bias core's
* is common to all five stages and would otherwise set the ring's phase noise at 1 MHz
xmqd vq vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.276 as=1.276 pd=9.58 ps=9.58 mult=2 m=2 ; diode of the filtered headers, 22.5 headers to one in the fastest range
* coarse range, diode pieces switched in while their bit is low. Widening the diode lowers the share that the
* headers copy and, through xmqc, the footers', so every stage's current falls by the same factor and the bank's
* step in capacitance is unchanged. The diode is 8.8, 11.2, 14.4 and 16.8 um wide in ranges 3 to 0, 1.17 to 1.29
* between ranges, which spans ff with high passives to ss with low
xmqr0 vq vq rq0 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; range0 piece, 27 % of the fastest range's diode
xmqs0 rq0 range0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few mV at the piece's 5 uA
xmqr1 vq vq rq1 vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.5 ad=1.624 as=1.624 pd=11.98 ps=11.98 ; range1 piece, a third over twice range0's, so the slowest range holds 400 MHz at vmid at ss with low passives and 125 C
xmqs1 rq1 range1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice range0's switch, the same drop
* the filter's pole lies at 3.4 kHz, so its resistor's noise and the diode's have fallen by 10 kHz, where the loops stop
* suppressing them; the filter settles in about 50 us a time constant after enable
xrpf vq vpf vss sky130_fd_pr__res_xhigh_po w=0.35 l=380 ; 2.8 Mohm, with xcpf and xcpf2 a 3.4 kHz pole
xcpf vpf vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=4 m=4 ; 8.3 pF, to vdd so the headers' gates follow supply steps
xcpf2 vpf vdd sky130_fd_pr__cap_mim_m3_2 w=32 l=32 mult=4 m=4 ; 8.3 pF stacked over xcpf, no extra area
xmqc vm vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2 ; copy into the nmos diode
xmnm vm vm vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2 ; diode of the filtered footers
xrnf vm vnf vss sky130_fd_pr__res_xhigh_po w=0.35 l=380 ; 2.8 Mohm, with xcnf and xcnf2 a 3.4 kHz pole
xcnf vnf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=4 m=4 ; 8.3 pF to vss
xcnf2 vnf vss sky130_fd_pr__cap_mim_m3_2 w=32 l=32 mult=4 m=4 ; 8.3 pF stacked over xcnf
* the disable devices sit on the diode nodes, because an off device on vpf or vnf leaks across 2.8 Mohm and moves the
* ring by up to 15 % at ff and 125 C. The bypass switches see no voltage across them once the filter has settled
xmpfoff vq en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; filtered headers off when disabled
xmnfoff vm enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; filtered footers off when disabled
xmpby vq fastb vpf vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bypass, about 8 kohm at ss with 0.5 fC of channel charge, 15 uV on the filter
xmnby vm fast vnf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bypass, about 3 kohm

* vctrl share on its own unfiltered mirrors, so the tuning path gains no slow pole
xmv vp vctrl vx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt stays on at 0.55 V when cold; long and wide for flicker
xrv vx vxs vss sky130_fd_pr__res_high_po w=1 l=34 ; 11.4 kohm sets the gain of the old 210 kohm at 16.5:1; 28 uA at vmid into 1:1 mirrors keeps this path's noise small against the filtered 700 uA
xmvs vxs en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cuts the vctrl share when disabled
xmpd vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.5 ad=1.276 as=1.276 pd=9.58 ps=9.58 ; diode of the vctrl headers, 1.36 headers to one in the fastest range; its gate pole stays near 100 MHz
* the vctrl share takes the same range pieces, so the gain keeps its ratio to the frequency
xmpr0 vp vp rp0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; range0 piece, 27 % of the fastest range's diode
xmps0 rp0 range0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few mV at the piece's 5 uA
xmpr1 vp vp rp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; range1 piece, as the filtered diode's
xmps1 rp1 range1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice range0's switch, the same drop
xmpc vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; copy into the nmos diode
xmnd vn vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; diode of the vctrl footers, one footer's size
xmpoff vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; vctrl headers off when disabled
xmnoff vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; vctrl footers off when disabled

* ring stages, starved on both sides
xmh0 h0 vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=33 m=33 ; 16.5 times the filtered diode; wide so it stays saturated near the rail, l=0.5 for flicker
xmhv0 h0 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the vctrl diode's copy
xmp0 n0 n4 h0 vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; lvt and wide, so the starved swing and not the core sets the delay and ss runs faster at a fixed current
xmn0 n0 n4 s0 vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; lvt and wide, half the pmos width
xms0 s0 vnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=33 m=33 ; 16.5 times the filtered diode; wide so it stays saturated near the rail, l=0.5 for flicker
xmsv0 s0 vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; the vctrl diode's copy
xmh1 h1 vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=33 m=33 ; 16.5 times the filtered diode; wide so it stays saturated near the rail, l=0.5 for flicker
xmhv1 h1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the vctrl diode's copy
xmp1 n1 n0 h1 vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; lvt and wide, so the starved swing and not the core sets the delay and ss runs faster at a fixed current
xmn1 n1 n0 s1 vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; lvt and wide, half the pmos width
xms1 s1 vnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=33 m=33 ; 16.5 times the filtered diode; wide so it stays saturated near the rail, l=0.5 for flicker
xmsv1 s1 vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; the vctrl diode's copy
xmh2 h2 vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=33 m=33 ; 16.5 times the filtered diode; wide so it stays saturated near the rail, l=0.5 for flicker
xmhv2 h2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the vctrl diode's copy
xmp2 n2 n1 h2 vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; lvt and wide, so the starved swing and not the core sets the delay and ss runs faster at a fixed current
xmn2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; lvt and wide, half the pmos width
xms2 s2 vnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=33 m=33 ; 16.5 times the filtered diode; wide so it stays saturated near the rail, l=0.5 for flicker
xmsv2 s2 vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; the vctrl diode's copy
xmh3 h3 vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=33 m=33 ; 16.5 times the filtered diode; wide so it stays saturated near the rail, l=0.5 for flicker
xmhv3 h3 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the vctrl diode's copy
xmp3 n3 n2 h3 vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; lvt and wide, so the starved swing and not the core sets the delay and ss runs faster at a fixed current
xmn3 n3 n2 s3 vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; lvt and wide, half the pmos width
xms3 s3 vnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=33 m=33 ; 16.5 times the filtered diode; wide so it stays saturated near the rail, l=0.5 for flicker
xmsv3 s3 vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; the vctrl diode's copy
xmh4 h4 vpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=33 m=33 ; 16.5 times the filtered diode; wide so it stays saturated near the rail, l=0.5 for flicker
xmhv4 h4 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; the vctrl diode's copy
xmp4 n4 n3 h4 vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=0.35 ad=9.86 as=9.86 pd=68.58 ps=68.58 ; lvt and wide, so the starved swing and not the core sets the delay and ss runs faster at a fixed current
xmn4 n4 n3 s4 vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; lvt and wide, half the pmos width
xms4 s4 vnf vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=33 m=33 ; 16.5 times the filtered diode; wide so it stays saturated near the rail, l=0.5 for flicker
xmsv4 s4 vn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; the vctrl diode's copy
xmr0 n0 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; disabled state high
xmr1 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; disabled state low
xmr2 n2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; disabled state high
xmr3 n3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; disabled state low
xmr4 n4 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; disabled state high

* taps
xmtp0 tap0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap inverter, same on every node
xmtn0 tap0 n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tap inverter
xmtp1 tap1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap inverter, same on every node
xmtn1 tap1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tap inverter
xmtp2 tap2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap inverter, same on every node
xmtn2 tap2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tap inverter
xmtp3 tap3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap inverter, same on every node
xmtn3 tap3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tap inverter
xmtp4 tap4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tap inverter, same on every node
xmtn4 tap4 n4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tap inverter

* band bit inverters, a unit is switched in while its bit is low
xmbp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmbn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter
xmbp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmbn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter
xmbp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmbn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter
xmbp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmbn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter
xmbp4 bandb4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmbn4 bandb4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter
xmbp5 bandb5 band5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmbn5 bandb5 band5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter
xmbp6 bandb6 band6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmbn6 bandb6 band6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter
xmbp7 bandb7 band7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmbn7 bandb7 band7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter

* plate sink bias, a small copy of the filtered diode's current into a wide diode
xmkc vsk vq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1/18 of the fastest range's diode, about 1.3 uA
xmkd vsk vsk vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 mult=3 m=3 ; 50 sinks wide, so each sink carries about 25 nA
xmkoff vsk enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sinks off when disabled

* band bank, units dealt round the nodes in bit order. A switched-out unit's plate swings at about 0.7 of its node
* and has no DC path of its own, so each unit has a clamp from its band bit, gated by vm, and a sink of about 6 nA.
* The pair holds the plate's lowest point near 0.2 V at every corner, so no junction on it conducts, and settles it
* within about 30 ns of a switch or of the start. Neither carries current while the unit is in, because the band bit
* is then low and the switch holds the plate at vss. A sink alone would pull the plate to the junction, and a clamp
* alone would leave it creeping up by about 80 mV a decade of time
xcb0_0 n0 c0_0 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 ; 1 unit, sets the bank's ratio and so its top step
xmsw0_0 c0_0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc0_0 band0 vm c0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk0_0 c0_0 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb1_1 n1 c1_1 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 ; 1 unit
xmsw1_1 c1_1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc1_1 band1 vm c1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk1_1 c1_1 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb1_2 n2 c1_2 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 ; 1 unit
xmsw1_2 c1_2 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc1_2 band1 vm c1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk1_2 c1_2 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb2_0 n0 c2_0 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 ; 1 unit
xmsw2_0 c2_0 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc2_0 band2 vm c2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk2_0 c2_0 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb2_1 n1 c2_1 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 ; 1 unit
xmsw2_1 c2_1 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc2_1 band2 vm c2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk2_1 c2_1 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb2_3 n3 c2_3 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 ; 1 unit
xmsw2_3 c2_3 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc2_3 band2 vm c2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk2_3 c2_3 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb2_4 n4 c2_4 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 ; 1 unit
xmsw2_4 c2_4 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc2_4 band2 vm c2_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk2_4 c2_4 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb3_0 n0 c3_0 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 ; 1 unit
xmsw3_0 c3_0 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc3_0 band3 vm c3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk3_0 c3_0 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb3_1 n1 c3_1 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 ; 1 unit
xmsw3_1 c3_1 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc3_1 band3 vm c3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk3_1 c3_1 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb3_2 n2 c3_2 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=2 m=2 ; 2 units
xmsw3_2 c3_2 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc3_2 band3 vm c3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk3_2 c3_2 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb3_3 n3 c3_3 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=2 m=2 ; 2 units
xmsw3_3 c3_3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc3_3 band3 vm c3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk3_3 c3_3 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb3_4 n4 c3_4 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=2 m=2 ; 2 units
xmsw3_4 c3_4 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc3_4 band3 vm c3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk3_4 c3_4 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb4_0 n0 c4_0 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=4 m=4 ; 4 units
xmsw4_0 c4_0 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc4_0 band4 vm c4_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk4_0 c4_0 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb4_1 n1 c4_1 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=3 m=3 ; 3 units
xmsw4_1 c4_1 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc4_1 band4 vm c4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk4_1 c4_1 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb4_2 n2 c4_2 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=3 m=3 ; 3 units
xmsw4_2 c4_2 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc4_2 band4 vm c4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk4_2 c4_2 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb4_3 n3 c4_3 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=3 m=3 ; 3 units
xmsw4_3 c4_3 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc4_3 band4 vm c4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk4_3 c4_3 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb4_4 n4 c4_4 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=3 m=3 ; 3 units
xmsw4_4 c4_4 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc4_4 band4 vm c4_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk4_4 c4_4 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb5_0 n0 c5_0 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=6 m=6 ; 6 units
xmsw5_0 c5_0 bandb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc5_0 band5 vm c5_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk5_0 c5_0 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb5_1 n1 c5_1 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=7 m=7 ; 7 units
xmsw5_1 c5_1 bandb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=7 m=7 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc5_1 band5 vm c5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=7 m=7 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk5_1 c5_1 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=7 m=7 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb5_2 n2 c5_2 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=7 m=7 ; 7 units
xmsw5_2 c5_2 bandb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=7 m=7 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc5_2 band5 vm c5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=7 m=7 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk5_2 c5_2 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=7 m=7 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb5_3 n3 c5_3 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=6 m=6 ; 6 units
xmsw5_3 c5_3 bandb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc5_3 band5 vm c5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk5_3 c5_3 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb5_4 n4 c5_4 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=6 m=6 ; 6 units
xmsw5_4 c5_4 bandb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc5_4 band5 vm c5_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk5_4 c5_4 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb6_0 n0 c6_0 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=13 m=13 ; 13 units
xmsw6_0 c6_0 bandb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc6_0 band6 vm c6_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk6_0 c6_0 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb6_1 n1 c6_1 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=13 m=13 ; 13 units
xmsw6_1 c6_1 bandb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc6_1 band6 vm c6_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk6_1 c6_1 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb6_2 n2 c6_2 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=12 m=12 ; 12 units
xmsw6_2 c6_2 bandb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=12 m=12 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc6_2 band6 vm c6_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=12 m=12 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk6_2 c6_2 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=12 m=12 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb6_3 n3 c6_3 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=13 m=13 ; 13 units
xmsw6_3 c6_3 bandb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc6_3 band6 vm c6_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk6_3 c6_3 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb6_4 n4 c6_4 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=13 m=13 ; 13 units
xmsw6_4 c6_4 bandb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc6_4 band6 vm c6_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk6_4 c6_4 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=13 m=13 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb7_0 n0 c7_0 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=25 m=25 ; 25 units
xmsw7_0 c7_0 bandb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=25 m=25 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc7_0 band7 vm c7_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=25 m=25 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk7_0 c7_0 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=25 m=25 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb7_1 n1 c7_1 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=25 m=25 ; 25 units
xmsw7_1 c7_1 bandb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=25 m=25 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc7_1 band7 vm c7_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=25 m=25 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk7_1 c7_1 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=25 m=25 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb7_2 n2 c7_2 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=26 m=26 ; 26 units
xmsw7_2 c7_2 bandb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=26 m=26 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc7_2 band7 vm c7_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=26 m=26 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk7_2 c7_2 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=26 m=26 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb7_3 n3 c7_3 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=26 m=26 ; 26 units
xmsw7_3 c7_3 bandb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=26 m=26 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc7_3 band7 vm c7_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=26 m=26 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk7_3 c7_3 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=26 m=26 ; sink, 1/200 of xmkd a unit, about 6 nA
xcb7_4 n4 c7_4 sky130_fd_pr__cap_mim_m3_1 w=0.96 l=0.96 mult=26 m=26 ; 26 units
xmsw7_4 c7_4 bandb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=26 m=26 ; one minimum switch a unit, so every unit sees the same parasitics
xmpc7_4 band7 vm c7_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=26 m=26 ; clamp, one minimum device a unit like the switch, so every plate sits at the same level
xmpk7_4 c7_4 vsk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=26 m=26 ; sink, 1/200 of xmkd a unit, about 6 nA

* wire loads
cw_n0 n0 vss 8f
cw_n1 n1 vss 8f
cw_n2 n2 vss 8f
cw_n3 n3 vss 8f
cw_n4 n4 vss 8f
cw_enb enb vss 3f
cw_fastb fastb vss 2f
cw_vbpf vbpf vss 2f
cw_vbnf vbnf vss 2f
cw_fy fy vss 2f
cw_fx fx vss 1.5f
cw_fxs fxs vss 0.5f
cw_qa qa vss 1.5f
cw_qx qx vss 1f
cw_qxs qxs vss 0.5f
cw_vx vx vss 1.5f
cw_vxs vxs vss 0.5f
cw_vq vq vss 3f
cw_vpf vpf vss 4f
cw_vm vm vss 2f
cw_vnf vnf vss 6f
cw_vp vp vss 3f
cw_vn vn vss 3f
cw_h0 h0 vss 1.5f
cw_s0 s0 vss 1.5f
cw_h1 h1 vss 1.5f
cw_s1 s1 vss 1.5f
cw_h2 h2 vss 1.5f
cw_s2 s2 vss 1.5f
cw_h3 h3 vss 1.5f
cw_s3 s3 vss 1.5f
cw_h4 h4 vss 1.5f
cw_s4 s4 vss 1.5f
cw_bandb0 bandb0 vss 2f
cw_bandb1 bandb1 vss 2.5f
cw_bandb2 bandb2 vss 3f
cw_bandb3 bandb3 vss 3.5f
cw_bandb4 bandb4 vss 4f
cw_bandb5 bandb5 vss 4.5f
cw_bandb6 bandb6 vss 5f
cw_bandb7 bandb7 vss 5.5f
cw_c0_0 c0_0 vss 0.6f
cw_c1_1 c1_1 vss 0.6f
cw_c1_2 c1_2 vss 0.6f
cw_c2_0 c2_0 vss 0.6f
cw_c2_1 c2_1 vss 0.6f
cw_c2_3 c2_3 vss 0.6f
cw_c2_4 c2_4 vss 0.6f
cw_c3_0 c3_0 vss 0.6f
cw_c3_1 c3_1 vss 0.6f
cw_c3_2 c3_2 vss 1.2f
cw_c3_3 c3_3 vss 1.2f
cw_c3_4 c3_4 vss 1.2f
cw_c4_0 c4_0 vss 2.4f
cw_c4_1 c4_1 vss 1.8f
cw_c4_2 c4_2 vss 1.8f
cw_c4_3 c4_3 vss 1.8f
cw_c4_4 c4_4 vss 1.8f
cw_c5_0 c5_0 vss 3.6f
cw_c5_1 c5_1 vss 4.2f
cw_c5_2 c5_2 vss 4.2f
cw_c5_3 c5_3 vss 3.6f
cw_c5_4 c5_4 vss 3.6f
cw_c6_0 c6_0 vss 7.8f
cw_c6_1 c6_1 vss 7.8f
cw_c6_2 c6_2 vss 7.2f
cw_c6_3 c6_3 vss 7.8f
cw_c6_4 c6_4 vss 7.8f
cw_c7_0 c7_0 vss 15f
cw_c7_1 c7_1 vss 15f
cw_c7_2 c7_2 vss 15.6f
cw_c7_3 c7_3 vss 15.6f
cw_c7_4 c7_4 vss 15.6f
.ends ring
