100 MHz pulse into an rc, wrdata case for the measurement tests
vin in 0 pulse(0 1.8 1n 50p 50p 4.95n 10n)
r1 in out 1k
c1 out 0 1p

* 0.6 mW load on a dc supply
vdd vdd 0 1.8
rload vdd 0 5.4k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 200p 50n
wrdata rc_pulse.data v(in) v(out) i(vdd)
.endc
.end
