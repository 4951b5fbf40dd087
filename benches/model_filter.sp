impedance of both loop filters at the control node
.param r1_l=115 ca1_w=36 ca1_units=1 cb1_w=11
.param r2_l=23 ca2_w=92 ca2_units=1 cb2_w=33.5

* each filter driven from a held control voltage; the source current gives the admittance
v1 n1 0 dc 0.85 ac 1
xlf1 n1 0 loopfilter r_l={r1_l} ca_w={ca1_w} ca_units={ca1_units} cb_w={cb1_w}
v2 n2 0 dc 0.85 ac 1
xlf2 n2 0 loopfilter r_l={r2_l} ca_w={ca2_w} ca_units={ca2_units} cb_w={cb2_w}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
ac dec 4 10k 30meg
let y1_re = -real(i(v1))
let y1_im = -imag(i(v1))
let y2_re = -real(i(v2))
let y2_im = -imag(i(v2))
wrdata filter.dat y1_re y1_im y2_re y2_im
rusage
.endc
.end
