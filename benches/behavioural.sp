* behavioural stand-ins for the design deck only; never part of the ip
.model beh_adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.model beh_flop d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_and d_and(rise_delay=200e-12 fall_delay=50e-12)
.model beh_high d_pullup

.subckt beh_ring vctrl tap f0=426.667e6 kvco=20e6 phase=0
aosc vctrl dtap beh_ring_osc
.model beh_ring_osc d_osc(cntl_array=[0 1.8] freq_array=[{f0-0.85*kvco} {f0+0.95*kvco}]
+ duty_cycle=0.5 init_phase={phase} rise_delay=1e-12 fall_delay=1e-12)
adac [dtap] [tap] beh_dac
.ends beh_ring

.subckt beh_div clk out ratio=28
aadc [clk] [dclk] beh_adc
adiv dclk dout beh_div_model
.model beh_div_model d_fdiv(div_factor={ratio} high_cycles={floor(ratio/2)} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
adac [dout] [out] beh_dac
.ends beh_div

.subckt beh_mixer d clk q
aadc [d clk] [dd dclk] beh_adc
aff dd dclk null null dq dqb beh_flop
adac [dq] [q] beh_dac
.ends beh_mixer

.subckt beh_pfd ref div up upb dn dnb
aadc [ref div] [dref ddiv] beh_adc
ahigh one beh_high
aup one dref null rst dup dupb beh_flop
adn one ddiv null rst ddn ddnb beh_flop
aand [dup ddn] rst beh_and
adac [dup dupb ddn ddnb] [up upb dn dnb] beh_dac
.ends beh_pfd

.subckt beh_pump up dn out icp=10e-6
bpump 0 out i = {icp}*(v(up) - v(dn))/1.8
.ends beh_pump
