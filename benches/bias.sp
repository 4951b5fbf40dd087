bias bench: core current, pump references, Icp*R
* tempc below 999 overrides the corner's temperature (the coverage rows run at -40 and 125 C)
.param tempc=1000
.csparam tempc={tempc}

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
ven ena 0 {vdd}
ren ena en 1k
vn21 n21a 0 0
rn21 n21a n21 1k
vn20 n20a 0 0
rn20 n20a n20 1k

xb vdd 0 en n21 n20 vbn vbp vbnc vbpc iref1 iref2 bias

* pump iref inputs, diode-connected pmos from vdd
xpd1 p1 p1 vddp vddp sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vim1 p1 iref1 0
xpd2 p2 p2 vddp vddp sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vim2 p2 iref2 0

* a ring-style mirror on vbn
xmt t vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vt vdt t 0
vdt vdt 0 0.9

* 100 kohm of xhigh_po (w=1) read at 0.1 V
xr100 r100 0 0 sky130_fd_pr__res_xhigh_po w=1 l=47.18
vr100 r100 0 0.1

* compliance copy, iref pins forced
xc vddp 0 en n21 n20 cvbn cvbp cvbnc cvbpc ci1 ci2 bias
vci1 ci1 0 0.6
vci2 ci2 0 0.6

.control
set num_threads=1
if tempc < 999
  option temp=$&tempc
end
op
let core_ua = i(vt) * 1e6
let iref1_ua = i(vim1) * 1e6
let iref2_n2_ua = i(vim2) * 1e6
let r100_kohm = 0.1 / i(vr100) / 1000
let icpr_v = i(vim1) * 0.1 / i(vr100)
let power_mw = -i(vdd) * v(vdd) * 1e3
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbnc_v = v(vbnc)
let vbpc_v = v(vbpc)
let viref1 = v(iref1)
let vio1 = v(xb.io1)
let vref_v = v(xb.vref)
let vrref_v = v(xb.rref)
print core_ua iref1_ua iref2_n2_ua r100_kohm icpr_v power_mw vbn_v vbp_v vbnc_v vbpc_v viref1 vio1 vref_v vrref_v
let vd = v(vdd)
set vdv = $&vd
alter vn20 dc = $vdv
op
let iref2_n3_ua = i(vim2) * 1e6
print iref2_n3_ua
alter vn20 dc = 0
alter vn21 dc = $vdv
op
let iref2_n4_ua = i(vim2) * 1e6
print iref2_n4_ua
dc vci1 0.6 $vdv 0.05
let ic = i(vci1) * 1e6
let comp1_min_ua = vecmin(ic)
let comp1_max_ua = vecmax(ic)
print comp1_min_ua comp1_max_ua
alter ven dc = 0
op
let off_ua = (abs(i(vim1)) + abs(i(vim2))) * 1e6
let off_supply_ua = -i(vdd) * 1e6
print off_ua off_supply_ua
.endc
.end
