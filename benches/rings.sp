rings at one band code each and one control voltage
.param code1=128 code2=128 vctrl=0.85 settle=20n cycles=16
.include $ROOT/benches/ring_loads.sp
vband1_7 band1_7 0 {vdd*(floor(code1/128)-2*floor(code1/256))}
vband1_6 band1_6 0 {vdd*(floor(code1/64)-2*floor(code1/128))}
vband1_5 band1_5 0 {vdd*(floor(code1/32)-2*floor(code1/64))}
vband1_4 band1_4 0 {vdd*(floor(code1/16)-2*floor(code1/32))}
vband1_3 band1_3 0 {vdd*(floor(code1/8)-2*floor(code1/16))}
vband1_2 band1_2 0 {vdd*(floor(code1/4)-2*floor(code1/8))}
vband1_1 band1_1 0 {vdd*(floor(code1/2)-2*floor(code1/4))}
vband1_0 band1_0 0 {vdd*(code1-2*floor(code1/2))}
vband2_7 band2_7 0 {vdd*(floor(code2/128)-2*floor(code2/256))}
vband2_6 band2_6 0 {vdd*(floor(code2/64)-2*floor(code2/128))}
vband2_5 band2_5 0 {vdd*(floor(code2/32)-2*floor(code2/64))}
vband2_4 band2_4 0 {vdd*(floor(code2/16)-2*floor(code2/32))}
vband2_3 band2_3 0 {vdd*(floor(code2/8)-2*floor(code2/16))}
vband2_2 band2_2 0 {vdd*(floor(code2/4)-2*floor(code2/8))}
vband2_1 band2_1 0 {vdd*(floor(code2/2)-2*floor(code2/4))}
vband2_0 band2_0 0 {vdd*(code2-2*floor(code2/2))}

.options method=trap
.csparam tstop={settle+cycles*4.2n}
.csparam settle={settle}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 40p $&tstop 0 40p
wrdata rings.dat v(ring1_out) v(ring2_out) i(vring1) i(vring2)
.endc
.end
