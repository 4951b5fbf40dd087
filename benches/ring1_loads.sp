* ring 1 from the real bias, loaded as in the core by divn1 (counting n1) and the mixer's data input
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

vring vdd_ring 0 {vdd}
xring vdd_ring 0 ring_en vctrl vbn vbp band7 band6 band5 band4 band3 band2 band1 band0
+ tap4 tap3 tap2 tap1 ring_out ring
.ic v(xring.n0)=0

vn13 n13 0 {vdd*(floor((n1-16)/8)-2*floor((n1-16)/16))}
vn12 n12 0 {vdd*(floor((n1-16)/4)-2*floor((n1-16)/8))}
vn11 n11 0 {vdd*(floor((n1-16)/2)-2*floor((n1-16)/4))}
vn10 n10 0 {vdd*((n1-16)-2*floor((n1-16)/2))}
* divn1 is held in reset through the operating point, because its TSPC dynamic nodes leave no unique DC
* solution and ngspice falls back to a transient operating point of about 20 minutes at ss_hot
vrst rst 0 pulse({vdd} 0 1n 100p 100p 1 2)
xdivn1 vdd 0 ring_out n13 n12 n11 n10 rst div1 tog1 divn1
xmixer vdd 0 ring_out 0 mix mixer
cw_ring_out ring_out 0 15f
