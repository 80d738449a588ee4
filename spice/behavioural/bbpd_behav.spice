* Behavioural bang-bang detector: an ideal sampling flop and a retiming flop on REF's falling edge
.subckt bbpd_behav ref div e vdd vss
aref [ref div] [dref ddiv] bridge_in
aclkb dref drefb inverter0
asample ddiv dref zero zero sampled NULL flop0
aretime sampled drefb zero zero de NULL flop0
azero zero low
aout [de] [e] bridge_out
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high=1.2 t_rise=30e-12 t_fall=30e-12)
.model inverter0 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model flop0 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model low d_pulldown(load=0)
.ends
