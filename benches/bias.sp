bias bench: core current, pump references with the pumps as loads, compliance, Icp*R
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

xb vdd 0 en n21 n20 vbn vbp iref1 iref2 bias

* both pumps on their references, up held on, output at vmid
vcpe cpen 0 {vdd}
vpreset preset 0 0
vmid vmid 0 0.85
vup upsrc 0 {vdd}
vupb upbsrc 0 0
vdn dnsrc 0 0
vdnb dnbsrc 0 {vdd}
rup upsrc up 1k
rupb upbsrc upb 1k
rdn dnsrc dn 1k
rdnb dnbsrc dnb 1k
xcp1 vddp 0 cpen preset vmid p1 up upb dn dnb cpout chargepump
xcp2 vddp 0 cpen preset vmid p2 up upb dn dnb cpout chargepump
vcpout cpout 0 0.85
vim1 p1 iref1 0
vim2 p2 iref2 0

* a ring-style mirror on vbn
xmt t vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vt vdt t 0
vdt vdt 0 0.9

* 100 kohm of xhigh_po (w=1) read at 0.1 V
xr100 r100 0 0 sky130_fd_pr__res_xhigh_po w=1 l=47.18
vr100 r100 0 0.1

* compliance copy, iref pins forced, iref2 at four units
vcn21 cn21a 0 {vdd}
rcn21 cn21a cn21 1k
xc vddp 0 en cn21 0 cvbn cvbp ci1 ci2 bias
vci1 ci1 0 0.6
vci2 ci2 0 0.6

.control
set num_threads=1
* every sweep point is solved from scratch; klu and going straight to gmin stepping save time
option klu noopiter
if tempc < 999
  option temp=$&tempc
end
op
let core_ua = i(vt) * 1e6
let iref1_ua = i(vim1) * 1e6
let iref2_n2_ua = i(vim2) * 1e6
let vpin1_v = v(iref1)
let vpin2_n2_v = v(iref2)
let r100_kohm = 0.1 / abs(i(vr100)) / 1000
let icpr_v = i(vim1) * 0.1 / abs(i(vr100))
let power_mw = -i(vdd) * v(vdd) * 1e3
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vref_v = v(xb.vref)
let vrref_v = v(xb.rref)
let vrefd_v = v(xb.refd)
print core_ua iref1_ua iref2_n2_ua vpin1_v vpin2_n2_v r100_kohm icpr_v power_mw vbn_v vbp_v vref_v vrref_v vrefd_v
let low1 = vpin1_v - 0.1
set low1v = $&low1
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
let vpin2_n4_v = v(iref2)
print iref2_n4_ua vpin2_n4_v
let low2 = vpin2_n4_v - 0.1
set low2v = $&low2

* each output's spread from 0.1 V below its pin voltage up to 1.2 V
dc vci1 $low1v 1.2 0.02
let ic = abs(i(vci1))
let comp1_pct = (vecmax(ic) - vecmin(ic)) / vecmax(ic) * 100
let comp1_low_v = v(ci1)[0]
print comp1_pct comp1_low_v
dc vci2 $low2v 1.2 0.02
let ic = abs(i(vci2))
let comp2_pct = (vecmax(ic) - vecmin(ic)) / vecmax(ic) * 100
let comp2_low_v = v(ci2)[0]
print comp2_pct comp2_low_v

alter ven dc = 0
op
let off_ua = (abs(i(vim1)) + abs(i(vim2))) * 1e6
let off_supply_ua = -i(vdd) * 1e6
print off_ua off_supply_ua
rusage
.endc
.end
