charge pump pulse response into the loop filters

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vmid vmid 0 0.85
* ideal references, so each charge compares with a known current
iref1 iref_a 0 10u
iref2 iref_b 0 5u
iref3 iref_c 0 10u

.subckt tb_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* pfd pulses through inverters, 50 ps source edges; a width is taken at half swing
vupn upn 0 pulse({vdd} 0 100n 50p 50p 2.25n 62.5n)
vupp upp 0 pulse(0 {vdd} 100n 50p 50p 2.25n 62.5n)
vdnn dnn 0 pulse({vdd} 0 102n 50p 50p 0.25n 62.5n)
vdnp dnp 0 pulse(0 {vdd} 102n 50p 50p 0.25n 62.5n)
xdup upn up vdd 0 tb_driver
xdupb upp upb vdd 0 tb_driver
xddn dnn dn vdd 0 tb_driver
xddnb dnp dnb vdd 0 tb_driver

* pump 1 at 10 ua, pump 2 at 5 and 10 ua
xcp1 vdd 0 en preset vmid iref_a up upb dn dnb out_a chargepump
xcp2 vdd 0 en preset vmid iref_b up upb dn dnb out_b chargepump
xcp3 vdd 0 en preset vmid iref_c up upb dn dnb out_c chargepump

* loop filters
vma out_a fa 0
r1 fa za 60k
ca1 za 0 20p
cb1 fa 0 1.5p
vmb out_b fb 0
r2 fb zb 6k
ca2 zb 0 170p
cb2 fb 0 11p
vmc out_c fc 0
r3 fc zc 6k
ca3 zc 0 170p
cb3 fc 0 11p
.ic v(fa)=0.85 v(za)=0.85 v(fb)=0.85 v(zb)=0.85 v(fc)=0.85 v(zc)=0.85

.csparam vsupply={vdd}

.control
set num_threads=1
let charge = vector(9)

* up first
tran 5p 600n 0 100p
meas tran qa1 integ i(vma) from=90n to=590n
meas tran qb1 integ i(vmb) from=90n to=590n
meas tran qc1 integ i(vmc) from=90n to=590n
let charge[0] = qa1 / 8
let charge[1] = qb1 / 8
let charge[2] = qc1 / 8

* down first
alter @vupn[pulse] = [ $&vsupply 0 102n 50p 50p 0.25n 62.5n ]
alter @vupp[pulse] = [ 0 $&vsupply 102n 50p 50p 0.25n 62.5n ]
alter @vdnn[pulse] = [ $&vsupply 0 100n 50p 50p 2.25n 62.5n ]
alter @vdnp[pulse] = [ 0 $&vsupply 100n 50p 50p 2.25n 62.5n ]
tran 5p 600n 0 100p
meas tran qa2 integ i(vma) from=90n to=590n
meas tran qb2 integ i(vmb) from=90n to=590n
meas tran qc2 integ i(vmc) from=90n to=590n
let charge[3] = qa2 / 8
let charge[4] = qb2 / 8
let charge[5] = qc2 / 8

* reset overlap only
alter @vupn[pulse] = [ $&vsupply 0 100n 50p 50p 0.25n 62.5n ]
alter @vupp[pulse] = [ 0 $&vsupply 100n 50p 50p 0.25n 62.5n ]
alter @vdnn[pulse] = [ $&vsupply 0 100n 50p 50p 0.25n 62.5n ]
alter @vdnp[pulse] = [ 0 $&vsupply 100n 50p 50p 0.25n 62.5n ]
tran 5p 600n 0 100p
meas tran qa3 integ i(vma) from=90n to=590n
meas tran qb3 integ i(vmb) from=90n to=590n
meas tran qc3 integ i(vmc) from=90n to=590n
let charge[6] = qa3 / 8
let charge[7] = qb3 / 8
let charge[8] = qc3 / 8

* charge a pulse against i*t
let q_up_cp1_10u_fc = charge[0] / 1f
let q_up_cp2_5u_fc = charge[1] / 1f
let q_up_cp2_10u_fc = charge[2] / 1f
let q_dn_cp1_10u_fc = charge[3] / 1f
let q_dn_cp2_5u_fc = charge[4] / 1f
let q_dn_cp2_10u_fc = charge[5] / 1f
let q_both_cp1_10u_fc = charge[6] / 1f
let q_both_cp2_5u_fc = charge[7] / 1f
let q_both_cp2_10u_fc = charge[8] / 1f
let q_err_up_cp1_10u_pct = (q_up_cp1_10u_fc / 20 - 1) * 100
let q_err_up_cp2_5u_pct = (q_up_cp2_5u_fc / 10 - 1) * 100
let q_err_up_cp2_10u_pct = (q_up_cp2_10u_fc / 20 - 1) * 100
let q_err_dn_cp1_10u_pct = (-q_dn_cp1_10u_fc / 20 - 1) * 100
let q_err_dn_cp2_5u_pct = (-q_dn_cp2_5u_fc / 10 - 1) * 100
let q_err_dn_cp2_10u_pct = (-q_dn_cp2_10u_fc / 20 - 1) * 100
print q_up_cp1_10u_fc q_up_cp2_5u_fc q_up_cp2_10u_fc
print q_dn_cp1_10u_fc q_dn_cp2_5u_fc q_dn_cp2_10u_fc
print q_both_cp1_10u_fc q_both_cp2_5u_fc q_both_cp2_10u_fc
print q_err_up_cp1_10u_pct q_err_up_cp2_5u_pct q_err_up_cp2_10u_pct
print q_err_dn_cp1_10u_pct q_err_dn_cp2_5u_pct q_err_dn_cp2_10u_pct
.endc
.end
