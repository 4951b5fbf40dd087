charge pump up/down mismatch over the output range, its idle current up to the supply and its buffer's error

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vmid vmid 0 0.85

* reference currents from the bias block: iref1 and iref2 at n2 = 0, 1, 2
ven_bias enbsrc 0 {vdd}
ren_bias enbsrc en_bias 1k
vhigh highsrc 0 {vdd}
vlow lowsrc 0 0
rn21a lowsrc n21_a 1k
rn20a lowsrc n20_a 1k
rn21b lowsrc n21_b 1k
rn20b highsrc n20_b 1k
rn21c highsrc n21_c 1k
rn20c lowsrc n20_c 1k
xbias_a vdd 0 en_bias n21_a n20_a vbn_a vbp_a iref_a iref_b bias
xbias_b vdd 0 en_bias n21_b n20_b vbn_b vbp_b spare_b iref_c bias
xbias_c vdd 0 en_bias n21_c n20_c vbn_c vbp_c spare_c iref_d bias

* unused iref1 outputs sink from a pump-like diode
xspare_b spare_b spare_b vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 nf=8 ad=11.2 as=14.2 pd=2.24 ps=42.84
xspare_c spare_c spare_c vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 nf=8 ad=11.2 as=14.2 pd=2.24 ps=42.84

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
vout out 0 0.85
vma out_a out 0
vmb out_b out 0
vmc out_c out 0
vmd out_d out 0

.csparam vsupply={vdd}

.control
set num_threads=1
* ngspice in hspice compatibility, as signoff runs it, solves every sweep point from scratch. klu and going straight
* to gmin stepping cut a run at tt from 73 to 51 s of cpu and left every current the same to 1e-11
option klu noopiter
set wr_singlescale
set wr_vecnames
set numdgt=12

* up held on, in 100 mV steps, as every point is solved from scratch
dc vout 0.4 1.3 0.1
let cp1_20u = i(vma)
let cp2_5u = i(vmb)
let cp2_7u5 = i(vmc)
let cp2_10u = i(vmd)
wrdata cp_up.dat cp1_20u cp2_5u cp2_7u5 cp2_10u

* down held on
alter vup dc=0
alter vupb dc=$&vsupply
alter vdn dc=$&vsupply
alter vdnb dc=0
dc vout 0.4 1.3 0.1
let cp1_20u = -i(vma)
let cp2_5u = -i(vmb)
let cp2_7u5 = -i(vmc)
let cp2_10u = -i(vmd)
wrdata cp_dn.dat cp1_20u cp2_5u cp2_7u5 cp2_10u

* both off, output swept from 0.4 V to the supply in seven steps, positive current leaving the pump. The stop
* lies half a step past the supply so that rounding cannot drop the last point.
alter vdn dc=0
alter vdnb dc=$&vsupply
let idle_step = ($&vsupply - 0.4)/7
let idle_stop = $&vsupply + idle_step/2
dc vout 0.4 $&idle_stop $&idle_step
let cp1_20u = i(vma)
let cp2_5u = i(vmb)
let cp2_7u5 = i(vmc)
let cp2_10u = i(vmd)
let supply = 0*v(out) + $&vsupply
wrdata cp_idle.dat cp1_20u cp2_5u cp2_7u5 cp2_10u supply

* both off, the bootstrap buffer's dummy node against the output from 0.4 to 1.4 V
dc vout 0.4 1.4 0.1
let cp1_20u = v(xcp1.dummy) - v(out)
let cp2_5u = v(xcp2.dummy) - v(out)
let cp2_7u5 = v(xcp3.dummy) - v(out)
let cp2_10u = v(xcp4.dummy) - v(out)
wrdata cp_buffer.dat cp1_20u cp2_5u cp2_7u5 cp2_10u
rusage
.endc
.end
