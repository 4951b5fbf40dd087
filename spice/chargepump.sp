.subckt chargepump vdd vss en preset vmid iref up upb dn dnb out

* control logic
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter, static control
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter, static control
xmpsp1 presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand of preset and en
xmpsp2 presetb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand of preset and en
xmpsn1 presetb preset psx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand stack, twice width for two in series
xmpsn2 psx en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand stack, twice width for two in series
xmpip presetl presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the preset gates
xmpin presetl presetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the preset gates

* reference mirror
xmp0 p0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 nf=8 ad=11.2 as=14.2 pd=2.24 ps=42.84 ; input diode, same unit as the sources
xmpc0 iref vbpc p0 vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.6 as=8.6 pd=1.12 ps=41.72 ; wide-swing cascode, holds xmp0 at the sources' drain voltage for 1:1
xmpn pn iref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 nf=8 ad=11.2 as=14.2 pd=2.24 ps=42.84 ; copy for the sink; long and wide, pelgrom 0.3% pair at 10 ua
xmpcn vgn vbpc pn vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.6 as=8.6 pd=1.12 ps=41.72 ; cascode, wide for low saturation voltage
xmncn vgn vbnc nn vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.8 as=5.8 pd=0.56 ps=41.16 ; cascode of the wide-swing sink mirror
xmn0 nn vgn vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.6 as=8.6 pd=1.12 ps=41.72 ; sink mirror input; 400 um2 for 0.3% pair

* up source
xmpup pu iref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 nf=8 ad=11.2 as=14.2 pd=2.24 ps=42.84 ; matches xmpn; shares xmp0, so only this pair sets up/down error
xmpcup usrc vbpc pu vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.6 as=8.6 pd=1.12 ps=41.72 ; as xmpcn, so pu tracks pn
xmsup out upb usrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; steering switch, small for low feedthrough
xmsud dummy up usrc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twin of xmsup into the dummy node

* down sink
xmsdn out dn dsnk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; steering switch, small for low feedthrough
xmsdd dummy dnb dsnk vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twin of xmsdn into the dummy node
xmncdn dsnk vbnc nd0 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.8 as=5.8 pd=0.56 ps=41.16 ; as xmncn, so nd0 tracks nn
xmndn nd0 vgn vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=5.6 as=8.6 pd=1.12 ps=41.72 ; matches xmn0

* cascode bias
xmbe pb enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable switch, drop under 10 mv
xmpb1 vbnc iref pb vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=2.8 as=5.8 pd=0.56 ps=41.16 ; quarter of the unit, 2.5 ua at 10 ua
xmnb1 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow diode sets vbnc a saturation voltage above the cascodes' gate drive
xmnb2 vbpc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copies xmnb1
xmpb2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; narrow diode sets vbpc
xmoffp vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off state, cascodes cut
xmoffn vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off state, cascodes cut
xmoffg vgn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off state, sink mirror cut

* bootstrap buffer input select
xmi1n inp presetb out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follows out in normal operation
xmi1p inp presetl out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; follows out in normal operation
xmi2n inp presetl vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follows vmid in preset
xmi2p inp presetb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; follows vmid in preset

* buffer, nmos pair for the upper range
xmnt tn vgn vss vss sky130_fd_pr__nfet_01v8 w=15 l=2.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; tail about 1.5 iref from the sink mirror
xmna na inp tn vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide pair, weak inversion in normal use, carries the preset slew current
xmnb dummy dummy tn vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide pair, weak inversion in normal use, carries the preset slew current
xmla na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; mirror load, sources up to 170 ua in preset; low vt keeps the nmos pair saturated to 1.4 v at ss, -40 c
xmlb dummy na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; mirror load, sources up to 170 ua in preset; l=2 for a small offset from its drain voltage

* buffer, pmos pair for the lower range
xmpte pt0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; enable switch
xmpt tp iref pt0 vdd sky130_fd_pr__pfet_01v8 w=30 l=2.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; tail about 1.5 iref from the reference diode
xmpa pa inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; pair below the nmos pair's reach; low vt leaves the tail saturated at 0.4 v at ss, -40 c
xmpb dummy dummy tp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; pair below the nmos pair's reach; l=2, as a low-vt l=1 pair read up to 12 mv of error at 0.4 v; narrow for a light control node
xmma pa pa vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror load, l=2 for follower gain, wide so the low-vt pair keeps its drain room at ff, 125 c
xmmb dummy pa vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror load, l=2 for follower gain, wide so the low-vt pair keeps its drain room at ff, 125 c

* preset boost
xmrp rp presetb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; preset only
xrp rp vpt vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 ; about 30 ua into the boost diode, only in preset
xmnpd vpt vpt vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; boost diode
xmnpo vpt presetb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the boost off
xmntp tn vpt vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; eight times the diode, slews 300 pf at about 170 ua

* preset drive
xmon out presetl dummy vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; passes the preset slew current with under 0.1 v drop
xmop out presetb dummy vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; passes the preset slew current with under 0.1 v drop

xcd dummy vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; holds the dummy node through a pulse, 10 ua for 2 ns moves it 15 mv

* wire loads
cw_enb enb vss 3f
cw_presetb presetb vss 3f
cw_presetl presetl vss 3f
cw_psx psx vss 0.5f
cw_p0 p0 vss 4f
cw_pn pn vss 4f
cw_vgn vgn vss 6f
cw_nn nn vss 4f
cw_pu pu vss 4f
cw_usrc usrc vss 2f
cw_dummy dummy vss 3f
cw_dsnk dsnk vss 2f
cw_nd0 nd0 vss 4f
cw_pb pb vss 1f
cw_vbnc vbnc vss 5f
cw_vbpc vbpc vss 5f
cw_inp inp vss 3f
cw_tn tn vss 2f
cw_na na vss 2f
cw_pt0 pt0 vss 1f
cw_tp tp vss 2f
cw_pa pa vss 2f
cw_rp rp vss 1f
cw_vpt vpt vss 1f
.ends chargepump
