.subckt bias vdd vss en n21 n20 vbn vbp iref1 iref2

* enable
xmpen enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; logic inverter
xmnen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; logic inverter
xmpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds the pmos mirrors off
xmnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; holds the nmos mirrors off

* constant-gm core
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit nmos, 10 uA in w=2 l=2
xmn2 vbp vbn rcore vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; four units set the gm ratio
xrcore rcore vss vss sky130_fd_pr__res_high_po w=1 l=39 ; high_po: its small tc and the res corner offset the mobility, so the current stays flat
xmp3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; unit pmos, 10 uA in w=6 l=2
xmp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; diode of the pmos family

* start-up
xmpsu su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up, about 1 uA
xmnsu su vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; releases start-up once the core runs
xmnsd su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; no start-up while disabled
xmnst vbp su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; kicks the pmos mirrors on

* pump reference voltage, a quarter of vdd
xrdiv1 vdd rdiv1 vss sky130_fd_pr__res_xhigh_po w=0.5 l=55 ; about 250 kohm a segment, 1.8 uA in all
xrdiv2 rdiv1 rdiv2 vss sky130_fd_pr__res_xhigh_po w=0.5 l=55 ; divider segment
xrdiv3 rdiv2 vref vss sky130_fd_pr__res_xhigh_po w=0.5 l=55 ; divider segment
xrdiv4 vref rdiv4 vss sky130_fd_pr__res_xhigh_po w=0.5 l=55 ; divider segment
xmndiv rdiv4 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cuts the divider current, drop under 1 mV

* ota forcing vref across the xhigh_po reference resistor
xmpt otat vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half unit tail, 5 uA
xmpia otaa vref otat vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, long for offset
xmpib og rref otat vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair, long for offset
xmnla otaa otaa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
xmnlb og otaa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
xmnog og enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shuts the reference off
xcog og vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; dominant pole of the reference loop
xmnr refd og rref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower inside the loop
xrref rref vss vss sky130_fd_pr__res_xhigh_po w=1 l=21 ; about 44.6 kohm, 10 uA at a quarter of vdd; the loop filter resistor type, so Icp R holds over corners

* reference mirror, pmos then a low-voltage cascode nmos
xmprd refd refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; low vt leaves the follower 0.37 v of drain room at ss, 1.71 v, -40 c; l=8 keeps the copies within 0.5 %
xmprm irn refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; copy into the nmos reference, 10 uA
xmprc vbr refd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; quarter copy feeds the cascode gate diode
xmnbr vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sixteen times the cascodes' density, so the mirrors keep about 4 kT/q across them
xmnrc irn vbr irs vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 ; reference cascode, so every mirror sees the same vds
xmnrd irs irn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4 ; four 2.5 uA units, wide for a low saturation voltage
xmnroff vbr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; cascodes off when disabled

* iref1, eight units
xmno1 io1 irn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8 ; 20 uA
xmnc1o iref1 vbr io1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8 ; cascode, holds 1 % down to about 0.3 V

* iref2, two units and the n20, n21 legs
xmno2 io2 irn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 ; 5 uA
xmnc2o iref2 vbr io2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 ; cascode
xmno3 io3 irn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 uA
xmns3 io3s n20 io3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; n20 switch, under 1 mV drop
xmnc3o iref2 vbr io3s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; cascode
xmno4 io4 irn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 ; 5 uA
xmns4 io4s n21 io4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; n21 switch, under 1 mV drop
xmnc4o iref2 vbr io4s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2 ; cascode

* wire loads
cw_enb enb vss 2f
cw_su su vss 0.5f
cw_rcore rcore vss 1f
cw_rdiv1 rdiv1 vss 1f
cw_rdiv2 rdiv2 vss 1f
cw_rdiv4 rdiv4 vss 0.5f
cw_vref vref vss 1f
cw_otat otat vss 1f
cw_otaa otaa vss 1f
cw_og og vss 1f
cw_rref rref vss 1f
cw_refd refd vss 1.5f
cw_irn irn vss 4f
cw_irs irs vss 1f
cw_vbr vbr vss 4f
cw_io1 io1 vss 0.5f
cw_io2 io2 vss 0.5f
cw_io3 io3 vss 0.5f
cw_io3s io3s vss 0.5f
cw_io4 io4 vss 0.5f
cw_io4s io4s vss 0.5f
.ends bias
