* frame logic in Icarus, between bridges
* one threshold, because a pass through the unknown state between two would
* clock the Verilog twice on one edge
ain [clk reset cmp_out] [clk_d reset_d cmp_out_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
alogic [clk_d reset_d cmp_out_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d rst_b_d sel_d ref_rst_b_d ref_sel_d az_d smp_d
+ main_valid_d reference_valid_d] frame
aout [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d rst_b_d sel_d ref_rst_b_d ref_sel_d az_d smp_d
+ main_valid_d reference_valid_d]
+ [code5_drive code4_drive code3_drive code2_drive code1_drive code0_drive cmp_clk_drive
+ rst_b_source sel_source ref_rst_b_source ref_sel_source az_source smp_source main_valid reference_valid] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5n t_fall=5n

* the KLU solver takes 10 to 30% less CPU time on these clocked transients
* (a .noise deck must never select it, because it breaks .noise)
.option klu

* logic outputs reach the cells' input inverters through 1 kohm
rcode5 code5_drive code5 1k
rcode4 code4_drive code4 1k
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k
rcmp_clk cmp_clk_drive cmp_clk 1k

* the two status outputs go to the ADC's inputs
cmain_valid main_valid 0 5f
creference_valid reference_valid 0 5f

* clock and reset from the bench, reset released on a falling clock edge
* The clock stays an analog source, because the breakpoints on its edges keep
* the steps short where the logic is called. A digital clock halved the CPU
* time, but a rejected step across an edge then ran Icarus backwards in time.
* Edges of 500 ns take 16% less CPU time than 5 ns edges for the same figures.
vclk clk 0 pulse(0 {vdd} 10u 500n 500n 4.5u 10u)
vreset reset 0 pwl(0 {vdd} 15u {vdd} {15u+tr} 0)
