current noise into each control node: every pump with UP and DN held on, as in the detector's overlap, and each loop filter's own noise with its node held
.param vout=0.85
.param r1_l=78 ca1_w=42 ca1_units=1 cb1_w=5
.param r2_l=16 ca2_w=110 ca2_units=1 cb2_w=20
.param r1_ohm=165k r2_ohm=34k
* .noise reads wrong with KLU, so this deck runs without it

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vmid vmid 0 {vout}

* reference currents from the bias block: iref1 and iref2 at N2 = 2, 3 and 4
.include $ROOT/benches/pump_references.sp

* both switches on through the driver's impedance
vup upsrc 0 {vdd}
vupb upbsrc 0 0
rup upsrc up 1k
rupb upbsrc upb 1k
rdn upsrc dn 1k
rdnb upbsrc dnb 1k

* pump 1 at 20 ua, pump 2 at 5, 7.5 and 10 ua
xcp1 vdd 0 en preset vmid iref_a up upb dn dnb out_a chargepump
xcp2 vdd 0 en preset vmid iref_b up upb dn dnb out_b chargepump
xcp3 vdd 0 en preset vmid iref_c up upb dn dnb out_c chargepump
xcp4 vdd 0 en preset vmid iref_d up upb dn dnb out_d chargepump

* both loop filters
xlf1 out_f1 0 loopfilter r_l={r1_l} ca_w={ca1_w} ca_units={ca1_units} cb_w={cb1_w}
xlf2 out_f2 0 loopfilter r_l={r2_l} ca_w={ca2_w} ca_units={ca2_units} cb_w={cb2_w}

* The filter resistor's poly body is a voltage-dependent resistor, which ngspice treats as noiseless, so each gets
* a plain resistor of its fitted value in parallel, which makes 4kT/R, and a noiseless negative one, which takes the
* conductance back.
rtwin1 out_f1 xlf1.za {r1_ohm}
rtwin_back1 out_f1 xlf1.za {-r1_ohm} noisy=0
rtwin2 out_f2 xlf2.za {r2_ohm}
rtwin_back2 out_f2 xlf2.za {-r2_ohm} noisy=0

* every output held at the control voltage; each ammeter's current is read as a voltage
vout out 0 dc {vout} ac 1
vma out_a out 0
vmb out_b out 0
vmc out_c out 0
vmd out_d out 0
vmf1 out_f1 out 0
vmf2 out_f2 out 0
ha sense_a 0 vma 1
hb sense_b 0 vmb 1
hc sense_c 0 vmc 1
hd sense_d 0 vmd 1
hf1 sense_f1 0 vmf1 1
hf2 sense_f2 0 vmf2 1

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
print i(vma) i(vmb) i(vmc) i(vmd)
noise v(sense_a) vout dec 10 10k 10meg
setplot noise1
wrdata noise_a.dat onoise_spectrum
destroy all
noise v(sense_b) vout dec 10 10k 10meg
setplot noise1
wrdata noise_b.dat onoise_spectrum
destroy all
noise v(sense_c) vout dec 10 10k 10meg
setplot noise1
wrdata noise_c.dat onoise_spectrum
destroy all
noise v(sense_d) vout dec 10 10k 10meg
setplot noise1
wrdata noise_d.dat onoise_spectrum
destroy all
noise v(sense_f1) vout dec 10 10k 10meg
setplot noise1
wrdata noise_f1.dat onoise_spectrum
destroy all
noise v(sense_f2) vout dec 10 10k 10meg
setplot noise1
wrdata noise_f2.dat onoise_spectrum
destroy all
rusage
.endc
.end
