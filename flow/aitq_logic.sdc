# AITQ loop logic: REF and the divided clock, with the analog blocks around it
current_design aitq_logic

set ref_period 8.0
set div_period 7.0

# clocks
create_clock -name ref -period $ref_period [get_ports clk]
# DIV at the top band of the fastest corner
create_clock -name div -period $div_period [get_ports {ph[0]}]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The detector retimes early on the falling edge of REF, so it has half a period to reach the filter.
set_input_delay -clock ref -clock_fall -max 1.0 [get_ports early]
set_input_delay -clock ref -clock_fall -min 0.2 [get_ports early]

# register bus
set bus_inputs [get_ports {we addr[*] wdata[*]}]
set_input_delay -clock ref -max 2.0 $bus_inputs
set_input_delay -clock ref -min 0.2 $bus_inputs
set_output_delay -clock ref -max 2.0 [get_ports {rdata[*]}]
set_output_delay -clock ref -min 0.0 [get_ports {rdata[*]}]

# codes and status into the analog blocks
set code_outputs [get_ports {coarse[*] fine[*] tail[*] bias_en div_rst lock lol track sat fail gear[*]}]
set_output_delay -clock ref -max 2.0 $code_outputs
set_output_delay -clock ref -min 0.0 $code_outputs

# The comparators, the sequence detector and the Johnson state are asynchronous to REF and go
# straight into two-flop synchronisers. They get a short data-path bound and no hold check.
set async_inputs [get_ports {qlag ahi_i ahi_q ph[7] ph[6] ph[5] ph[4] ph[3] ph[2] ph[1]}]
set_input_delay -clock ref 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# rst_n asserts asynchronously and is released through two flops on REF
set_false_path -from [get_ports rst_n]

# REF and DIV are asynchronous. Every crossing starts at a flop and ends in a two-flop synchroniser,
# ph[0] into the Johnson state's synchroniser included, so each is bounded under either period and
# has no hold check.
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks ref] -to [get_clocks div]
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref]
set_false_path -hold -from [get_clocks ref] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref]
