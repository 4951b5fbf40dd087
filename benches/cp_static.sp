charge pump idle leakage, buffer tracking and supply power

vdd vdd 0 {vdd}
vdd_off vdd_b 0 {vdd}
vdd_low vdd_c 0 {vdd}
ven en 0 {vdd}
ven_off en_b 0 0
vpreset preset 0 0
vmid vmid 0 0.85
* ideal references
iref1 iref_a 0 10u
iref2 iref_b 0 0
iref3 iref_c 0 5u

* steering inputs idle
vup upsrc 0 0
vupb upbsrc 0 {vdd}
rup upsrc up 1k
rupb upbsrc upb 1k
rdn upsrc dn 1k
rdnb upbsrc dnb 1k

* enabled at 10 and 5 ua, and disabled with its reference off
xcp1 vdd 0 en preset vmid iref_a up upb dn dnb out_a chargepump
xcp2 vdd_b 0 en_b preset vmid iref_b up upb dn dnb out_b chargepump
xcp3 vdd_c 0 en preset vmid iref_c up upb dn dnb out_c chargepump

vout out 0 0.85
vma out_a out 0
vmb out_b out 0
vmc out_c out 0

.csparam vsupply={vdd}

.control
set num_threads=1

* idle, both currents into the dummy node
op
let power_10u_mw = -i(vdd) * $&vsupply * 1000
let power_5u_mw = -i(vdd_low) * $&vsupply * 1000
print power_10u_mw power_5u_mw

* idle over the output range
dc vout 0.4 1.3 0.1
let idle_10u_pa = abs(i(vma)) / 1p
let idle_off_pa = abs(i(vmb)) / 1p
let offset_10u_mv = (v(xcp1.dummy) - v(out)) / 1m
let offset_5u_mv = (v(xcp3.dummy) - v(out)) / 1m
let idle_10u_max_pa = vecmax(idle_10u_pa)
let idle_off_max_pa = vecmax(idle_off_pa)
let offset_10u_max_mv = vecmax(abs(offset_10u_mv))
let offset_5u_max_mv = vecmax(abs(offset_5u_mv))
let off_supply_na = vecmax(abs(i(vdd_off))) / 1n
print idle_10u_max_pa idle_off_max_pa offset_10u_max_mv offset_5u_max_mv off_supply_na
.endc
.end
