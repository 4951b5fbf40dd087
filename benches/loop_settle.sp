diorc settling run, rings mixer and dividers behavioural as fitted at this corner, the rest on transistors
.param n2=2 vstart1=0.85 vstart2=0.85 tstop=8u

vdd vdd 0 {vdd}

* 32 mhz crystal oscillator output and the logic clock, through their source impedances
vxo xo 0 pulse(0 {vdd} 2n 300p 300p 15.325n 31.25n)
rxo xo ref_in 1k
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
rclk clk_src clk 1k

* enables, presets and the pump 2 word through 1 kohm
ven en_src 0 {vdd}
ren_bias en_src en_bias 1k
ren_cp1 en_src en_cp1 1k
ren_cp2 en_src en_cp2 1k
vpreset preset_src 0 0
rpreset1 preset_src preset1 1k
rpreset2 preset_src preset2 1k
vn21 n21_src 0 {(floor((n2-2)/2)-2*floor((n2-2)/4))*vdd}
rn21 n21_src n21 1k
vn20 n20_src 0 {((n2-2)-2*floor((n2-2)/2))*vdd}
rn20 n20_src n20 1k

* reference divider held in reset through the operating point
vrst rst_src 0 pulse({vdd} 0 1n 100p 100p 1 2)
rrst rst_src rst_div 1k

* transistor blocks
xbias vdd 0 en_bias n21 n20 vbn vbp vbnc vbpc iref1 iref2 bias
xrefdiv vdd 0 rst_div ref_in ref2 ref3 refdiv
xpfd1 vdd 0 ref2 div1 up1 upb1 dn1 dnb1 pfd
xcp1 vdd 0 en_cp1 preset1 vmid1 iref1 up1 upb1 dn1 dnb1 vctrl1 chargepump
xlf1 vctrl1 0 loopfilter r_l=115 ca_w=36 cb_w=11
xvcmon1 vdd 0 clk vctrl1 vmid1 hi1 lo1 vcmon
xpfd2 vdd 0 div2 ref3 up2 upb2 dn2 dnb2 pfd
xcp2 vdd 0 en_cp2 preset2 vmid2 iref2 up2 upb2 dn2 dnb2 vctrl2 chargepump
xlf2 vctrl2 0 loopfilter r_l=23 ca_w=92 cb_w=33.5
xvcmon2 vdd 0 clk vctrl2 vmid2 hi2 lo2 vcmon

* behavioural rings, mixer and dividers in the phase domain (phase_models.sp, written by the bench): each phase
* node integrates a divided frequency in cycles, and a sharp sine of it drives the detector like a divider output
.include phase_models.sp

* wire loads as in the core
cw_ref2 ref2 0 10f
cw_ref3 ref3 0 10f
cw_div1 div1 0 8f
cw_div2 div2 0 8f
cw_vctrl1 vctrl1 0 20f
cw_vctrl2 vctrl2 0 20f

.ic v(vctrl1)={vstart1} v(xlf1.za)={vstart1} v(vctrl2)={vstart2} v(xlf2.za)={vstart2}
.options method=trap
.tran 100p {tstop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vctrl1) v(vctrl2) v(xlf1.za) v(xlf2.za) v(ref2) v(div1) v(ref3) v(div2) v(phase_out)
run
wrdata settle.dat v(vctrl1) v(vctrl2) v(xlf1.za) v(xlf2.za) v(ref2) v(div1) v(ref3) v(div2) v(phase_out)
.endc
.end
