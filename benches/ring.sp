ring bench: one ring with the real bias and its next stages
* tempc below 999 overrides the corner's temperature (the coverage rows run at -40 and 125 C)
.param tempc=1000
.csparam tempc={tempc}
.param code=128 vctrl=0.85 which=1
.param outsel={which == 2 ? 1 : 1e9}

vdd vdd 0 {vdd}
vring vddr 0 {vdd}
vload vddl 0 {vdd}

* bias, on from the start
vbe bea 0 {vdd}
rbe bea ben 1k
xb vdd 0 ben 0 0 vbn vbp vbnc vbpc iref1 iref2 bias
vi1 iref1 0 1
vi2 iref2 0 1

* ring enabled from the start, so the operating point settles the mirrors and their filter; n0 held low there starts it
ven ena 0 {vdd}
.ic v(xr.n0)=0
ren ena en 1k
vc vca 0 {vctrl}
rc vca vctrl 1k
vb7 b7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vb6 b6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vb5 b5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vb4 b4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb3 b3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
rb7 b7 band7 1k
rb6 b6 band6 1k
rb5 b5 band5 1k
rb4 b4 band4 1k
rb3 b3 band3 1k
rb2 b2 band2 1k
rb1 b1 band1 1k
rb0 b0 band0 1k
xr vddr 0 en vctrl vbn vbp band7 band6 band5 band4 band3 band2 band1 band0 tap4 tap3 tap2 tap1 tap0 ring

* next stages: a 6 fF inverter and 5 fF of wire on every tap; ring 2 also drives outbuf into 100 fF
.subckt ringload vddl vss in outsel=1e9
xmp y in vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn y in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cy y vss 2f
cwire in vss 5f
rsel in bin {outsel}
xo vddl vss bin out outbuf
cout out vss 100f
.ends ringload
xl0 vddl 0 tap0 ringload outsel={outsel}
xl1 vddl 0 tap1 ringload outsel={outsel}
xl2 vddl 0 tap2 ringload outsel={outsel}
xl3 vddl 0 tap3 ringload outsel={outsel}
xl4 vddl 0 tap4 ringload outsel={outsel}

.option method=gear
.control
set num_threads=1
if tempc < 999
  option temp=$&tempc
end
tran 40p 140n
let half = v(vdd)[0] / 2
meas tran t_first when v(tap0)=$&half rise=1 td=10n
meas tran t_last when v(tap0)=$&half rise=21 td=10n
let f_mhz = 20 / (t_last - t_first) / 1e6
meas tran i_ring avg i(vring) from=$&t_first to=$&t_last
let power_mw = -i_ring * v(vdd)[0] * 1e3
print f_mhz power_mw
.endc
.end
