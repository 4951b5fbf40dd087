diorc recovery of loop 1 from a high control voltage, ring 1 and divn1 behavioural as fitted at this corner
.param n2=2 vstart1=1.7 tstop=10u trelease=10n txo=30n
.include $ROOT/benches/settle_common.sp
.include $ROOT/benches/settle_loop1.sp
.include $ROOT/benches/settle_stages.sp

* pump 2 input in place of its pump, as in the ring benches
vi2 iref2 0 1

.ic v(vctrl1)={vstart1} v(xlf1.za)={vstart1}
.options method=trap klu
.tran 100p {tstop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vctrl1) v(ref2) v(div1) v(up1) v(dn1) v(phase1)
run
rusage all
wrdata recovery.dat v(vctrl1) v(ref2) v(div1) v(up1) v(dn1) v(phase1)
.endc
.end
