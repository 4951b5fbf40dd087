ring band sweep: the band code counts 0 to 255 within one transient, one code a step
* tempc below 999 overrides the corner's temperature (the coverage rows run at -40 and 125 C)
.param tempc=1000
.csparam tempc={tempc}
.param vctrl=0.85 step=25n which=1
.param start=10n
.csparam start={start}
.csparam step={step}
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
* code 0 runs from start, code c from start + c*step
ven ena 0 {vdd}
.ic v(xr.n0)=0
ren ena en 1k
vc vca 0 {vctrl}
rc vca vctrl 1k
vb0 b0 0 pulse(0 {vdd} {start + 1*step} 50p 50p {1*step - 50p} {2*step})
vb1 b1 0 pulse(0 {vdd} {start + 2*step} 50p 50p {2*step - 50p} {4*step})
vb2 b2 0 pulse(0 {vdd} {start + 4*step} 50p 50p {4*step - 50p} {8*step})
vb3 b3 0 pulse(0 {vdd} {start + 8*step} 50p 50p {8*step - 50p} {16*step})
vb4 b4 0 pulse(0 {vdd} {start + 16*step} 50p 50p {16*step - 50p} {32*step})
vb5 b5 0 pulse(0 {vdd} {start + 32*step} 50p 50p {32*step - 50p} {64*step})
vb6 b6 0 pulse(0 {vdd} {start + 64*step} 50p 50p {64*step - 50p} {128*step})
vb7 b7 0 pulse(0 {vdd} {start + 128*step} 50p 50p {128*step - 50p} {256*step})
rb7 b7 band7 1k
rb6 b6 band6 1k
rb5 b5 band5 1k
rb4 b4 band4 1k
rb3 b3 band3 1k
rb2 b2 band2 1k
rb1 b1 band1 1k
rb0 b0 band0 1k
xr vddr 0 en vctrl vbn vbp band7 band6 band5 band4 band3 band2 band1 band0 tap4 tap3 tap2 tap1 tap0 ring

* next stages as in the ring bench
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
let tstop = start + 256 * step
tran 40p $&tstop
meas tran i_ring avg i(vring) from=$&start to=$&tstop
let power_mw = -i_ring * v(vdd)[0] * 1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata ring_sweep.dat v(tap0)
.endc
.end
