* The ring's filtered bias gates (vpf, vnf) sit behind a 3.4 kHz filter, so in any transient bench they cannot move
* except by the simulator's charge error, which walks them by 0.1 to 0.9 mV a microsecond (0.15 to 0.7 % of
* frequency) and the stages' start from the operating point, which kicks them by a few millivolts (about 2 %). A
* bench therefore ties each gate to its diode through 200 ohm, the value the filter settles to. 200 ohm is far above
* the gate's impedance at the ring's ripple, so the ripple is the filter's own. A run at 10 ps and reltol=1e-5 gives
* the free filter's response to a 0.1 V control step as 1.2 % of the step. The filter's noise is measured with the
* filter in place by the noise bench's .noise runs.
.subckt ring_hold vq vpf vm vnf
eq hq 0 vq 0 1
em hm 0 vm 0 1
rq hq vpf 200
rm hm vnf 200
.ends ring_hold
