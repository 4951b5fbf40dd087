* bias blocks giving the pumps' decks iref1 (iref_a) and iref2 at N2 = 2, 3 and 4 (iref_b, iref_c, iref_d)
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
