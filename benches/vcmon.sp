vcmon thresholds, kick on vctrl and supply power

vdd vdd 0 {vdd}
vddm vddm 0 {vdd}

* 32 mhz clock through 1 kohm, 50 ps edges
vclk clksrc 0 pulse(0 {vdd} 10n 50p 50p 15.575n 31.25n)
rclk clksrc clk 1k

* control voltage ramps 0.45 to 1.3 v and back, 5.3 mv a clock period, onto 20 pf
vramp ramp 0 pwl(0 0.45 0.5u 0.45 5.5u 1.3 6u 1.3 11u 0.45)
rramp ramp vctrl 1k
cctrl vctrl 0 20p

* the same block on a held node; the charge through vkick is its kick
vhold hold 0 0.85
vkick hold vkick 0

xmon vddm 0 clk vctrl vmid hi lo vcmon
xkick vdd 0 clk vkick vmid_k hi_k lo_k vcmon

* loads: the pump's vmid input and the logic's flip-flops
xcp vdd 0 en preset vmid_k iref low high low high out chargepump
ven en 0 {vdd}
vpre preset 0 0
iref iref 0 10u
vlow low 0 0
vhigh high 0 {vdd}
cout out 0 20p
chi hi 0 5f
clo lo 0 5f
chik hi_k 0 5f
clok lo_k 0 5f
cvm vmid 0 0.2p

.csparam vsupply={vdd}

.control
set num_threads=1

* kick, with steps fine enough to keep the gate charge conserved
tran 2p 200n 0 5p
meas tran kick_rise integ i(vkick) from=165n to=180n
meas tran kick_fall integ i(vkick) from=180n to=195.5n
meas tran kick_cycle integ i(vkick) from=165n to=196.25n
let kick_rise_fc = kick_rise / 1f
let kick_fall_fc = kick_fall / 1f
let kick_cycle_fc = kick_cycle / 1f
print kick_rise_fc kick_fall_fc kick_cycle_fc

* thresholds
tran 10p 11u 0 1n
meas tran t_hi_on when v(hi)=0.9 rise=1
meas tran t_hi_off when v(hi)=0.9 fall=1 td=6u
meas tran t_lo_off when v(lo)=0.9 fall=1 td=0.2u
meas tran t_lo_on when v(lo)=0.9 rise=1 td=6u
meas tran vth_hi_rising find v(vctrl) at=t_hi_on
meas tran vth_hi_falling find v(vctrl) at=t_hi_off
meas tran vth_lo_rising find v(vctrl) at=t_lo_off
meas tran vth_lo_falling find v(vctrl) at=t_lo_on
meas tran vmid_v avg v(vmid) from=1u to=2u
meas tran supply avg i(vddm) from=1u to=5u
* errors against the ladder's taps, which scale with the supply
let hi_target = 1.15 * $&vsupply / 1.8
let lo_target = 0.55 * $&vsupply / 1.8
let hi_error_mv = (vth_hi_rising - hi_target) / 1m
let hi_error_falling_mv = (vth_hi_falling - hi_target) / 1m
let lo_error_mv = (vth_lo_falling - lo_target) / 1m
let lo_error_rising_mv = (vth_lo_rising - lo_target) / 1m
let power_mw = -supply * $&vsupply * 1000
print vth_hi_rising vth_hi_falling vth_lo_rising vth_lo_falling vmid_v
print hi_error_mv hi_error_falling_mv lo_error_mv lo_error_rising_mv power_mw
.endc
.end
