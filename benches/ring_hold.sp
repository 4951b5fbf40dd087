* The ring's filtered bias gates (vpf, vnf) settle with a time constant of about 17 us, and the stages' start from
* the operating point kicks them by a few millivolts, about 2 % of frequency that would last through any transient.
* A bench therefore ties each gate to its diode through 200 ohm while the ring starts, as the filter would hold it
* once settled, and lets go at release. 200 ohm is far above the gate's impedance at the ring's ripple, so the
* release leaves the gate at its mean.
.subckt ring_hold vq vpf vm vnf params: release=12n
eq hq 0 vq 0 1
em hm 0 vm 0 1
sq hq hqr gate 0 ring_hold_switch
sm hm hmr gate 0 ring_hold_switch
rq hqr vpf 200
rm hmr vnf 200
vgate gate 0 pwl(0 1 {release} 1 {release+10p} 0)
.model ring_hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ends ring_hold
