diorc loop, design deck with behavioural stand-ins
.include behavioural.sp
.param f1=448e6 f2=426.667e6 n1=28 n2=2 kvco1=20e6 kvco2=20e6
.param icp1=10e-6 icp2={2.5e-6*n2}

vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 0 50p 50p {0.5/32e6-50p} {1/32e6})
xref2 ref ref2 beh_div ratio=2
xref3 ref ref3 beh_div ratio=3

* primary loop
xring1 vctrl1 tap1 beh_ring f0={f1} kvco={kvco1} phase=0.3
xdiv1 tap1 div1 beh_div ratio={n1}
xpfd1 ref2 div1 up1 upb1 dn1 dnb1 beh_pfd
xcp1 up1 dn1 vctrl1 beh_pump icp={icp1}
xlf1 vctrl1 0 loopfilter r_l=40 ca_w=58 cb_w=21

* secondary loop
xring2 vctrl2 tap2 beh_ring f0={f2} kvco={kvco2} phase=0
xmix tap1 tap2 mix beh_mixer
xdiv2 mix div2 beh_div ratio={n2}
xpfd2 div2 ref3 up2 upb2 dn2 dnb2 beh_pfd
xcp2 up2 dn2 vctrl2 beh_pump icp={icp2}
xlf2 vctrl2 0 loopfilter r_l=3.9 ca_w=110 ca_units=4 cb_w=80

.ic v(vctrl1)=0.85 v(vctrl2)=0.85 v(xlf1.za)=0.85 v(xlf2.za)=0.85
.tran 20p 10u uic
.control
set num_threads=1
run
wrdata loop_design.dat v(vctrl1) v(vctrl2)
meas tran v1 avg v(vctrl1) from=8u to=10u
meas tran v2 avg v(vctrl2) from=8u to=10u
meas tran t1 when v(tap2)=0.9 rise=1 td=8u
meas tran t2 when v(tap2)=0.9 rise=801 td=8u
let fout = 800/(t2-t1)
print fout
.endc
.end
