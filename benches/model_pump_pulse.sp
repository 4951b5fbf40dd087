charge of one up and down pulse pair into each pump's held output
.param width=380p period=5n first=2n pulses=3 vhold=0.85
.param tstop={first + pulses*period}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vmid vmid 0 0.85

* reference currents from the bias block: iref1 and iref2 at N2 = 2, 3 and 4
.include $ROOT/benches/pump_references.sp

* both pulses at once, as the detector gives them when its inputs coincide; 50 ps source edges through 1 kohm
vupn upnsrc 0 pulse({vdd} 0 {first} 50p 50p {width-50p} {period})
vupp uppsrc 0 pulse(0 {vdd} {first} 50p 50p {width-50p} {period})
rupn upnsrc upn 1k
rupp uppsrc upp 1k

* pfd output stage: a small inverter, then the output inverter onto the switch gates and wire
.subckt drive vdd vss pulse pulseb up upb dn dnb
xmn1 upi pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 upi pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2 upbi pulseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 upbi pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn3 up upi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp3 up upi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn4 upb upbi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp4 upb upbi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn5 dni pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp5 dni pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn6 dnbi pulseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp6 dnbi pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn7 dn dni vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp7 dn dni vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn8 dnb dnbi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp8 dnb dnbi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
.ends drive

* pump 1 at 20 ua, pump 2 at 5, 7.5 and 10 ua, each with its own driver
xda vdd 0 upp upn up_a upb_a dn_a dnb_a drive
xdb vdd 0 upp upn up_b upb_b dn_b dnb_b drive
xdc vdd 0 upp upn up_c upb_c dn_c dnb_c drive
xdd vdd 0 upp upn up_d upb_d dn_d dnb_d drive
xcp1 vdd 0 en preset vmid iref_a up_a upb_a dn_a dnb_a out_a chargepump
xcp2 vdd 0 en preset vmid iref_b up_b upb_b dn_b dnb_b out_b chargepump
xcp3 vdd 0 en preset vmid iref_c up_c upb_c dn_c dnb_c out_c chargepump
xcp4 vdd 0 en preset vmid iref_d up_d upb_d dn_d dnb_d out_d chargepump

* output held near mid-supply, one ammeter a pump
vout out 0 {vhold}
vma out_a out 0
vmb out_b out 0
vmc out_c out 0
vmd out_d out 0

.options method=trap klu
.csparam tstop={tstop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 5p $&tstop 0 50p
wrdata pulse.dat i(vma) i(vmb) i(vmc) i(vmd) v(vdd) v(up_a) v(dn_a)
rusage
.endc
.end
