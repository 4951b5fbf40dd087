up and down currents of each pump at one output voltage
.param vout=0.85

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vmid vmid 0 0.85

* reference currents from the bias block: iref1 and iref2 at N2 = 2, 3 and 4
.include $ROOT/benches/pump_references.sp

* steering inputs through the driver's impedance
vup upsrc 0 {vdd}
vupb upbsrc 0 0
vdn dnsrc 0 0
vdnb dnbsrc 0 {vdd}
rup upsrc up 1k
rupb upbsrc upb 1k
rdn dnsrc dn 1k
rdnb dnbsrc dnb 1k

* pump 1 at 20 ua, pump 2 at 5, 7.5 and 10 ua
xcp1 vdd 0 en preset vmid iref_a up upb dn dnb out_a chargepump
xcp2 vdd 0 en preset vmid iref_b up upb dn dnb out_b chargepump
xcp3 vdd 0 en preset vmid iref_c up upb dn dnb out_c chargepump
xcp4 vdd 0 en preset vmid iref_d up upb dn dnb out_d chargepump

* output held and swept, one ammeter a pump
vout out 0 {vout}
vma out_a out 0
vmb out_b out 0
vmc out_c out 0
vmd out_d out 0

.csparam vsupply={vdd}

.control
set num_threads=1
option klu noopiter
set numdgt=12

* up held on
op
let up_1 = i(vma)
let up_2_2 = i(vmb)
let up_2_3 = i(vmc)
let up_2_4 = i(vmd)
print up_1 up_2_2 up_2_3 up_2_4

* down held on
alter vup dc=0
alter vupb dc=$&vsupply
alter vdn dc=$&vsupply
alter vdnb dc=0
op
let down_1 = -i(vma)
let down_2_2 = -i(vmb)
let down_2_3 = -i(vmc)
let down_2_4 = -i(vmd)
print down_1 down_2_2 down_2_3 down_2_4
rusage
.endc
.end
