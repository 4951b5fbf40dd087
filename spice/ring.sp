.subckt ring vdd vss en vctrl vbn vbp band7 band6 band5 band4 band3 band2 band1 band0 tap4 tap3 tap2 tap1 tap0

* enable
xmpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter

* local bias, a fixed share from vbp and a vctrl share
xrf vbp vbpf vss sky130_fd_pr__res_xhigh_po w=0.5 l=40 ; 180 kohm, with cf a 4 MHz pole on bias noise
xcf vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; filter cap, also keeps ring kicks off the shared vbp
xmpfix fixd vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=9 ; fixed share, nine bias units of 10 uA, long for flicker
xmpfixs vn enb fixd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cuts the fixed share when disabled
xmnv vp vctrl vsrc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt: a standard nfet is off at 0.55 V at ff_cold; long and wide for flicker
xrv vsrc vsw vss sky130_fd_pr__res_xhigh_po w=0.5 l=23 ; about 100 kohm, sets the gain near 1/R over the window
xmnvs vsw en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cuts the vctrl share when disabled
xmpd vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short l for headroom, the V-to-I drain needs 1 V
xmpm vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror into the nmos diode
xmpoff vp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; parks the pmos mirror
xmdn vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode, the footers copy it 4.5 times
xmnoff vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; footers off when disabled
xcvn vn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; holds vn against footer kicks

* ring stages
xmp0 n0 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; unstarved pull-up, its share of the period offsets the bias tempco
xmn0 n0 n4 s0 vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; wide: its gate load does not follow the MIM corner
xmf0 s0 vn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; starving footer, twice min l for flicker
xmp1 n1 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; unstarved pull-up, its share of the period offsets the bias tempco
xmn1 n1 n0 s1 vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; wide: its gate load does not follow the MIM corner
xmf1 s1 vn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; starving footer, twice min l for flicker
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; unstarved pull-up, its share of the period offsets the bias tempco
xmn2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; wide: its gate load does not follow the MIM corner
xmf2 s2 vn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; starving footer, twice min l for flicker
xmp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; unstarved pull-up, its share of the period offsets the bias tempco
xmn3 n3 n2 s3 vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; wide: its gate load does not follow the MIM corner
xmf3 s3 vn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; starving footer, twice min l for flicker
xmp4 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; unstarved pull-up, its share of the period offsets the bias tempco
xmn4 n4 n3 s4 vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 ; wide: its gate load does not follow the MIM corner
xmf4 s4 vn vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.3 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; starving footer, twice min l for flicker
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

* band bank, units dealt round the nodes in bit order
xcb0_0 n0 c0_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 1 unit
xmsw0_0 c0_0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch width per unit
xcb1_1 n1 c1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 1 unit
xmsw1_1 c1_1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch width per unit
xcb1_2 n2 c1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 1 unit
xmsw1_2 c1_2 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch width per unit
xcb2_0 n0 c2_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 1 unit
xmsw2_0 c2_0 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch width per unit
xcb2_1 n1 c2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 1 unit
xmsw2_1 c2_1 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch width per unit
xcb2_3 n3 c2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 1 unit
xmsw2_3 c2_3 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch width per unit
xcb2_4 n4 c2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 1 unit
xmsw2_4 c2_4 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch width per unit
xcb3_0 n0 c3_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 1 unit
xmsw3_0 c3_0 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch width per unit
xcb3_1 n1 c3_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; 1 unit
xmsw3_1 c3_1 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one switch width per unit
xcb3_2 n2 c3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 ; 2 units
xmsw3_2 c3_2 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; one switch width per unit
xcb3_3 n3 c3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 ; 2 units
xmsw3_3 c3_3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; one switch width per unit
xcb3_4 n4 c3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 ; 2 units
xmsw3_4 c3_4 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; one switch width per unit
xcb4_0 n0 c4_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 ; 4 units
xmsw4_0 c4_0 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; one switch width per unit
xcb4_1 n1 c4_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3 ; 3 units
xmsw4_1 c4_1 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 ; one switch width per unit
xcb4_2 n2 c4_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3 ; 3 units
xmsw4_2 c4_2 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 ; one switch width per unit
xcb4_3 n3 c4_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3 ; 3 units
xmsw4_3 c4_3 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 ; one switch width per unit
xcb4_4 n4 c4_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=3 ; 3 units
xmsw4_4 c4_4 bandb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 ; one switch width per unit
xcb5_0 n0 c5_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=6 ; 6 units
xmsw5_0 c5_0 bandb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; one switch width per unit
xcb5_1 n1 c5_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=7 ; 7 units
xmsw5_1 c5_1 bandb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7 ; one switch width per unit
xcb5_2 n2 c5_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=7 ; 7 units
xmsw5_2 c5_2 bandb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7 ; one switch width per unit
xcb5_3 n3 c5_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=6 ; 6 units
xmsw5_3 c5_3 bandb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; one switch width per unit
xcb5_4 n4 c5_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=6 ; 6 units
xmsw5_4 c5_4 bandb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 ; one switch width per unit
xcb6_0 n0 c6_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=13 ; 13 units
xmsw6_0 c6_0 bandb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=13 ; one switch width per unit
xcb6_1 n1 c6_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=13 ; 13 units
xmsw6_1 c6_1 bandb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=13 ; one switch width per unit
xcb6_2 n2 c6_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=12 ; 12 units
xmsw6_2 c6_2 bandb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12 ; one switch width per unit
xcb6_3 n3 c6_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=13 ; 13 units
xmsw6_3 c6_3 bandb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=13 ; one switch width per unit
xcb6_4 n4 c6_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=13 ; 13 units
xmsw6_4 c6_4 bandb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=13 ; one switch width per unit
xcb7_0 n0 c7_0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=25 ; 25 units
xmsw7_0 c7_0 bandb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=25 ; one switch width per unit
xcb7_1 n1 c7_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=25 ; 25 units
xmsw7_1 c7_1 bandb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=25 ; one switch width per unit
xcb7_2 n2 c7_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=26 ; 26 units
xmsw7_2 c7_2 bandb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=26 ; one switch width per unit
xcb7_3 n3 c7_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=26 ; 26 units
xmsw7_3 c7_3 bandb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=26 ; one switch width per unit
xcb7_4 n4 c7_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=26 ; 26 units
xmsw7_4 c7_4 bandb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=26 ; one switch width per unit

* wire loads
cw_n0 n0 vss 5f
cw_n1 n1 vss 5f
cw_n2 n2 vss 5f
cw_n3 n3 vss 5f
cw_n4 n4 vss 5f
cw_enb enb vss 3f
cw_vbpf vbpf vss 2f
cw_fixd fixd vss 1f
cw_vp vp vss 4f
cw_vsrc vsrc vss 1f
cw_vsw vsw vss 0.5f
cw_vn vn vss 6f
cw_s0 s0 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f
cw_s3 s3 vss 1f
cw_s4 s4 vss 1f
cw_bandb0 bandb0 vss 4f
cw_bandb1 bandb1 vss 4f
cw_bandb2 bandb2 vss 4f
cw_bandb3 bandb3 vss 4f
cw_bandb4 bandb4 vss 4f
cw_bandb5 bandb5 vss 4f
cw_bandb6 bandb6 vss 4f
cw_bandb7 bandb7 vss 4f
cw_c0_0 c0_0 vss 0.45f
cw_c1_1 c1_1 vss 0.45f
cw_c1_2 c1_2 vss 0.45f
cw_c2_0 c2_0 vss 0.45f
cw_c2_1 c2_1 vss 0.45f
cw_c2_3 c2_3 vss 0.45f
cw_c2_4 c2_4 vss 0.45f
cw_c3_0 c3_0 vss 0.45f
cw_c3_1 c3_1 vss 0.45f
cw_c3_2 c3_2 vss 0.6f
cw_c3_3 c3_3 vss 0.6f
cw_c3_4 c3_4 vss 0.6f
cw_c4_0 c4_0 vss 0.9f
cw_c4_1 c4_1 vss 0.75f
cw_c4_2 c4_2 vss 0.75f
cw_c4_3 c4_3 vss 0.75f
cw_c4_4 c4_4 vss 0.75f
cw_c5_0 c5_0 vss 1.2f
cw_c5_1 c5_1 vss 1.35f
cw_c5_2 c5_2 vss 1.35f
cw_c5_3 c5_3 vss 1.2f
cw_c5_4 c5_4 vss 1.2f
cw_c6_0 c6_0 vss 2.25f
cw_c6_1 c6_1 vss 2.25f
cw_c6_2 c6_2 vss 2.1f
cw_c6_3 c6_3 vss 2.25f
cw_c6_4 c6_4 vss 2.25f
cw_c7_0 c7_0 vss 4.05f
cw_c7_1 c7_1 vss 4.05f
cw_c7_2 c7_2 vss 4.2f
cw_c7_3 c7_3 vss 4.2f
cw_c7_4 c7_4 vss 4.2f
.ends ring
