charge pump preset drive into the largest filter

vdd vdd 0 {vdd}
vdd2 vdd_b 0 {vdd}
ven en 0 {vdd}
vmid vmid 0 0.85
* ideal references at pump 2's least setting
iref1 iref_a 0 5u
iref2 iref_b 0 5u
iref3 iref_c 0 5u
iref4 iref_d 0 10u

* preset from the start, released at 10 us to compare the supply current
vpreset presetsrc 0 pwl(0 {vdd} 10u {vdd} 10.05u 0)
rpreset presetsrc preset 1k

* steering inputs idle
vup upsrc 0 0
vupb upbsrc 0 {vdd}
rup upsrc up 1k
rupb upbsrc upb 1k
rdn upsrc dn 1k
rdnb upbsrc dnb 1k

* pump 2 at 5 ua into 300 pf from either rail and into its filter; pump 1 into its filter
xcp1 vdd 0 en preset vmid iref_a up upb dn dnb out_a chargepump
xcp2 vdd 0 en preset vmid iref_b up upb dn dnb out_b chargepump
xcp3 vdd_b 0 en preset vmid iref_c up upb dn dnb out_c chargepump
xcp4 vdd 0 en preset vmid iref_d up upb dn dnb out_d chargepump
cla out_a 0 300p
clb out_b 0 300p
r3 out_c zc 6k
ca3 zc 0 170p
cb3 out_c 0 11p
r4 out_d zd 60k
ca4 zd 0 20p
cb4 out_d 0 1.5p
.ic v(out_a)=0 v(out_b)={vdd} v(out_c)=0 v(zc)=0 v(out_d)=0 v(zd)=0

.csparam vsupply={vdd}

.control
set num_threads=1
tran 1n 12u 0 10n
meas tran t_up_300p when v(out_a)=0.84 rise=last
meas tran t_down_300p when v(out_b)=0.86 fall=last
meas tran t_filter2_out when v(out_c)=0.84 rise=last
meas tran t_filter2_ca when v(zc)=0.84 rise=last
meas tran t_filter1_ca when v(zd)=0.84 rise=last
meas tran v_end_300p find v(out_a) at=9.9u
meas tran v_end_ca2 find v(zc) at=9.9u
meas tran i_preset avg i(vdd2) from=9u to=10u
meas tran i_normal avg i(vdd2) from=11.5u to=12u
let preset_us = t_up_300p / 1u
let preset_down_us = t_down_300p / 1u
let preset_filter2_us = t_filter2_ca / 1u
let preset_filter1_us = t_filter1_ca / 1u
let preset_power_mw = -i_preset * $&vsupply * 1000
let normal_power_mw = -i_normal * $&vsupply * 1000
print preset_us preset_down_us preset_filter2_us preset_filter1_us preset_power_mw normal_power_mw
.endc
.end
