diorc both rings at one coarse range and band code, their control inputs at vmid, in one deck with their real loads
.param code=128 range=2 vctrl=0.85 n1=28 tstop=120n tstep=20p

vdd vdd 0 {vdd}
vbe bias_en_src 0 {vdd}
rbe bias_en_src bias_en 1k
xbias vdd 0 bias_en 0 0 vbn vbp iref1 iref2 bias
vi1 iref1 0 1
vi2 iref2 0 1
cw_vbn vbn 0 30f
cw_vbp vbp 0 30f

* both rings enabled through the operating point, the bias filters' bypass closed throughout as in POWER
ven ring_en_src 0 {vdd}
ren ring_en_src ring_en 1k
vfast fast_src 0 {vdd}
rfast fast_src fast 1k
vc vctrl_src 0 {vctrl}
rc1 vctrl_src vctrl1 1k
rc2 vctrl_src vctrl2 1k
vrange1 range1_src 0 {vdd*(floor(range/2)-2*floor(range/4))}
rrange1 range1_src range1 1k
vrange0 range0_src 0 {vdd*(range-2*floor(range/2))}
rrange0 range0_src range0 1k
vband7 band7_src 0 {vdd*(floor(code/128)-2*floor(code/256))}
rband7 band7_src band7 1k
vband6 band6_src 0 {vdd*(floor(code/64)-2*floor(code/128))}
rband6 band6_src band6 1k
vband5 band5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rband5 band5_src band5 1k
vband4 band4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
rband4 band4_src band4 1k
vband3 band3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
rband3 band3_src band3 1k
vband2 band2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
rband2 band2_src band2 1k
vband1 band1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rband1 band1_src band1 1k
vband0 band0_src 0 {vdd*(code-2*floor(code/2))}
rband0 band0_src band0 1k

xring1 vdd 0 ring_en fast vctrl1 vbn vbp range1 range0 band7 band6 band5 band4 band3 band2 band1 band0
+ ring1_tap4 ring1_tap3 ring1_tap2 ring1_tap1 ring1_out ring
xring2 vdd 0 ring_en fast vctrl2 vbn vbp range1 range0 band7 band6 band5 band4 band3 band2 band1 band0
+ ring2_tap4 ring2_tap3 ring2_tap2 ring2_tap1 ring2_out ring
.ic v(xring1.n0)=0 v(xring2.n0)=0

* loads as in the core: divn1 on ring 1, the mixer on both, outbuf into the transceiver's 100 fF on ring 2
* divn1 is held in reset through the operating point, because its TSPC nodes leave no unique DC solution
vrst rst 0 pulse({vdd} 0 1n 100p 100p 1 2)
vn13 n13 0 {vdd*(floor((n1-16)/8)-2*floor((n1-16)/16))}
vn12 n12 0 {vdd*(floor((n1-16)/4)-2*floor((n1-16)/8))}
vn11 n11 0 {vdd*(floor((n1-16)/2)-2*floor((n1-16)/4))}
vn10 n10 0 {vdd*((n1-16)-2*floor((n1-16)/2))}
xdivn1 vdd 0 ring1_out n13 n12 n11 n10 rst div1 tog1 divn1
xmixer vdd 0 ring1_out ring2_out mix mixer
xoutbuf vdd 0 ring2_out out outbuf
cload out 0 100f
cw_ring1_out ring1_out 0 15f
cw_ring2_out ring2_out 0 15f
cw_div1 div1 0 8f
cw_mix mix 0 8f

.options method=trap klu
.csparam tstop={tstop}
.csparam tstep={tstep}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ring1_out) v(ring2_out)
tran $&tstep $&tstop 0 $&tstep
wrdata rings.dat v(ring1_out) v(ring2_out)
.endc
.end
