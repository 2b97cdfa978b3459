* search logic in Icarus, between bridges
* one threshold, because a pass through the unknown state between two would
* clock the Verilog twice on one edge
ain [clk reset start cmp_out] [clk_d reset_d start_d cmp_out_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
alogic [clk_d reset_d start_d cmp_out_d] [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d busy_d] search
aout [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d busy_d]
+ [code5_drive code4_drive code3_drive code2_drive code1_drive code0_drive cmp_clk_drive busy] to_analog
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
