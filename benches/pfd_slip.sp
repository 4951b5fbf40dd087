pfd with the divider edge slipping through the reference edge, 40 ps a cycle from +2.4 ns to -2.4 ns
.param tref=62.5n slip=40p tfirst=5n
.param offset={2.4n}

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* reference and divider clocks, each through the source impedance and two small inverters
vref refs 0 pulse(0 {vdd} {tfirst} 50p 50p {tref/2-50p} {tref})
rref refs refr 1k
vdiv divs 0 pulse(0 {vdd} {tfirst+offset} 50p 50p {(tref-slip)/2-50p} {tref-slip})
rdiv divs divr 1k
xmr1n ref1 refr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr1p ref1 refr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmr2n ref ref1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2p ref ref1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd1n div1 divr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1p div1 divr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd2n div div1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2p div div1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* detector loaded by the pump's switch gates and wire
xpfd vdut 0 ref div up upb dn dnb pfd
cup up 0 8f
cupb upb 0 8f
cdn dn 0 8f
cdnb dnb 0 8f

.options method=trap
.csparam tstop={tfirst+2*offset/slip*tref+2*tref}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ref) v(div) v(up) v(dn)
tran 20p $&tstop 0 100p
wrdata pfd_slip.dat v(ref) v(div) v(up) v(dn)
rusage
.endc
.end
