.subckt pfd vdd vss ref div up upb dn dnb
* set flops
xmpu1 ustack ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series precharge the state node, wide so they beat its keeper
xmpu2 ua rst ustack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as the other, held off during reset
xmnu1 ua rst vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; clears the state node against its keeper
xmpu3 ub ua vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand of state and input, either pmos clears the flop
xmpu4 ub ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the other
xmnu2 ub ua us vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, the input edge sets the flop
xmnu3 us ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the other
xmnu10 uab ua vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; low trip point, so the dip as the nand output falls cannot flip it
xmpu10 uab ua vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, see the nmos
xmpu11 ua uab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the state node high through the set edge and 47 ns of input high
xmnu11 ua uab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, holds the state node low against leakage, the precharge beats it
xmpd1 dstack div vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; two in series precharge the state node, wide so they beat its keeper
xmpd2 da rst dstack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; as the other, held off during reset
xmnd1 da rst vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; clears the state node against its keeper
xmpd3 db da vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nand of state and input, either pmos clears the flop
xmpd4 db div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the other
xmnd2 db da ds vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, the input edge sets the flop
xmnd3 ds div vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the other
xmnd10 dab da vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; low trip point, so the dip as the nand output falls cannot flip it
xmpd10 dab da vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, see the nmos
xmpd11 da dab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the state node high through the set edge and 47 ns of input high
xmnd11 da dab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, holds the state node low against leakage, the precharge beats it

* reset once both are set, the slow rise of the pmos pair sets the overlap
xmpr1 rn ub vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, nor of the flop complements, its rise sets the overlap
xmpr2 rst db rn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as xmpr1
xmnr1 rst ub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xmnr2 rst db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* complementary outputs
xmnu6 ui ub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, complement branch
xmpu6 ui ub vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmnu7 upb ui vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a pump switch gate and wire, about 8 fF
xmpu7 upb ui vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the nmos for equal edges
xmnu8 ut vdd ub vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always-on pass gate stands in for one inverter delay
xmpu8 ut vss ub vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the nmos, twice its width
xmnu9 up ut vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the complement output
xmpu9 up ut vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the nmos for equal edges
xmnd6 di db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, complement branch
xmpd6 di db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nmos for equal edges
xmnd7 dnb di vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives a pump switch gate and wire, about 8 fF
xmpd7 dnb di vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the nmos for equal edges
xmnd8 dt vdd db vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; always-on pass gate stands in for one inverter delay
xmpd8 dt vss db vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the nmos, twice its width
xmnd9 dn dt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the complement output
xmpd9 dn dt vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the nmos for equal edges

* wire loads
cw_ustack ustack vss 0.2f
cw_ua ua vss 0.8f
cw_uab uab vss 0.4f
cw_ub ub vss 1.5f
cw_us us vss 0.2f
cw_dstack dstack vss 0.2f
cw_da da vss 0.8f
cw_dab dab vss 0.4f
cw_db db vss 1.5f
cw_ds ds vss 0.2f
cw_rn rn vss 0.2f
cw_rst rst vss 1.5f
cw_ui ui vss 0.5f
cw_ut ut vss 0.5f
cw_di di vss 0.5f
cw_dt dt vss 0.5f
.ends pfd
