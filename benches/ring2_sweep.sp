ring 2 with the band code counting up within one transient
.param vctrl=0.85 step=13n start=30n codes=64
.include $ROOT/benches/ring2_loads.sp
.include band_sweep.sp

* 40 ps is 50 steps a cycle of the fastest band
.options method=trap
.csparam tstop={start+codes*step+1n}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ring_out) i(vring)
tran 40p $&tstop 0 40p
wrdata ring_sweep.dat v(ring_out) i(vring)
.endc
.end
