.subckt vcmon vdd vss clk vctrl vmid hi lo

* ladder, 36 units from vss: 11 to 0.55 v, 17 to 0.85 v, 23 to 1.15 v
xr1 reflo vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=40.37 ; 11 units, 2 ua through the ladder
xr2 vmid reflo vss sky130_fd_pr__res_xhigh_po w=0.35 l=22.02 ; 6 units
xr3 refhi vmid vss sky130_fd_pr__res_xhigh_po w=0.35 l=22.02 ; 6 units
xr4 vdd refhi vss sky130_fd_pr__res_xhigh_po w=0.35 l=47.71 ; 13 units
xcrl reflo vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; holds the tap against the latch kick
xcrh refhi vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; holds the tap against the latch kick
xcrm vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; holds vmid when a pump's preset switch toggles

* clock phases
xmck1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xmck1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
xmck2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
xmck2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter

* upper comparator, nmos strongarm, evaluates while clk is low
xmht ht clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tail switch
xmhia hda vctrl ht vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small input pair keeps the kick on vctrl near 1.3 fc an edge
xmhib hdb refhi ht vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small input pair keeps the kick on vctrl near 1.3 fc an edge
xmhna hoa hob hda vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch
xmhnb hob hoa hdb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch
xmhpa hoa hob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch
xmhpb hob hoa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch
xmhra hoa clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge
xmhrb hob clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge
xmhrc hda clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge, clears memory of the last decision
xmhrd hdb clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge, clears memory of the last decision

* upper latch, hsa rises when vctrl is above refhi
xmhiap hsa hoa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal loads on both latch outputs
xmhian hsa hoa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal loads on both latch outputs
xmhibp hsb hob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal loads on both latch outputs
xmhibn hsb hob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal loads on both latch outputs
xmhs1n hqb hsa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nor
xmhs2n hqb hq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nor
xmhs1p hqb hsa hs1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor, twice width for two in series
xmhs2p hs1 hq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor, twice width for two in series
xmhr1n hq hsb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nor
xmhr2n hq hqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; nor
xmhr1p hq hsb hr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor, twice width for two in series
xmhr2p hr1 hqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor, twice width for two in series
xmhop hi hqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output driver
xmhon hi hqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output driver
xmhdp hdum hq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; balances the latch load
xmhdn hdum hq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; balances the latch load

* lower comparator, pmos strongarm for its 0.55 v input, evaluates while clk is low
xmlt lt clkd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; tail switch
xmlia lda vctrl lt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small input pair keeps the kick on vctrl near 1.3 fc an edge
xmlib ldb reflo lt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small input pair keeps the kick on vctrl near 1.3 fc an edge
xmlpa loa lob lda vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch
xmlpb lob loa ldb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch
xmlna loa lob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch
xmlnb lob loa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; latch
xmlra loa clkd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset
xmlrb lob clkd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset
xmlrc lda clkd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset, clears memory of the last decision
xmlrd ldb clkd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; reset, clears memory of the last decision

* lower latch, lsa falls when vctrl is below reflo
xmliap lsa loa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal loads on both latch outputs
xmlian lsa loa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal loads on both latch outputs
xmlibp lsb lob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal loads on both latch outputs
xmlibn lsb lob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal loads on both latch outputs
xmls1p lq lsa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand
xmls2p lq lqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand
xmls1n lq lsa ls1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand, twice width for two in series
xmls2n ls1 lqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand, twice width for two in series
xmlr1p lqb lsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand
xmlr2p lqb lq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand
xmlr1n lqb lsb lr1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand, twice width for two in series
xmlr2n lr1 lq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand, twice width for two in series
xmlop lo lqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output driver
xmlon lo lqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; output driver
xmldp ldum lq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; balances the latch load
xmldn ldum lq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; balances the latch load

* wire loads
cw_reflo reflo vss 3f
cw_refhi refhi vss 3f
cw_clkb clkb vss 3f
cw_clkd clkd vss 3f
cw_ht ht vss 1f
cw_hda hda vss 1f
cw_hdb hdb vss 1f
cw_hoa hoa vss 1.5f
cw_hob hob vss 1.5f
cw_hsa hsa vss 1f
cw_hsb hsb vss 1f
cw_hq hq vss 1f
cw_hqb hqb vss 1f
cw_hs1 hs1 vss 0.5f
cw_hr1 hr1 vss 0.5f
cw_hdum hdum vss 0.5f
cw_lt lt vss 1f
cw_lda lda vss 1f
cw_ldb ldb vss 1f
cw_loa loa vss 1.5f
cw_lob lob vss 1.5f
cw_lsa lsa vss 1f
cw_lsb lsb vss 1f
cw_lq lq vss 1f
cw_lqb lqb vss 1f
cw_ls1 ls1 vss 0.5f
cw_lr1 lr1 vss 0.5f
cw_ldum ldum vss 0.5f
.ends vcmon
