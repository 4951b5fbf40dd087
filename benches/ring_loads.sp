* both rings from the real bias, each tap0 loaded by its next stages as in the core
vdd vdd 0 {vdd}
vbe bias_en_src 0 {vdd}
rbe bias_en_src bias_en 1k
xbias vdd 0 bias_en 0 0 vbn vbp vbnc vbpc iref1 iref2 bias
vi1 iref1 0 1
vi2 iref2 0 1

ven ring_en_src 0 {vdd}
ren ring_en_src ring_en 1k
vc vctrl_src 0 {vctrl}
rc vctrl_src vctrl 1k

vring1 vdd_ring1 0 {vdd}
vring2 vdd_ring2 0 {vdd}
xring1 vdd_ring1 0 ring_en vctrl vbn vbp band1_7 band1_6 band1_5 band1_4 band1_3 band1_2 band1_1 band1_0
+ ring1_tap4 ring1_tap3 ring1_tap2 ring1_tap1 ring1_out ring
xring2 vdd_ring2 0 ring_en vctrl vbn vbp band2_7 band2_6 band2_5 band2_4 band2_3 band2_2 band2_1 band2_0
+ ring2_tap4 ring2_tap3 ring2_tap2 ring2_tap1 ring2_out ring
.ic v(xring1.n0)=0 v(xring2.n0)=0

* ring 1 drives divn1 (running at 27) and the mixer's data input
xdivn1 vdd 0 ring1_out vdd vdd 0 vdd 0 div1 tog1 divn1
xmixer1 vdd 0 ring1_out 0 mix1 mixer
cw_ring1_out ring1_out 0 15f

* ring 2 drives the mixer's clock and outbuf into the transceiver's 100 fF
xmixer2 vdd 0 0 ring2_out mix2 mixer
xoutbuf vdd 0 ring2_out out outbuf
cload out 0 100f
cw_ring2_out ring2_out 0 15f
