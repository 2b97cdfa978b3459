column_logic in d_cosim between transistor-level inverters
.param hidden=41
.csparam hidden_code={hidden}
.option gmin=1e-15 chgtol=1e-16

.subckt bench_inverter in out vdd vss wn=1 wp=2 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

vdd vdd 0 {vdd}

* clock, reset and start
vclk clk_source 0 pulse(0 {vdd} 10u 5n 5n 4.995u 10u)
vreset reset_source 0 pwl(0 0 0.5u 0 0.505u {vdd} 27u {vdd} 27.005u 0)
vstart start_source 0 pwl(0 0 52u 0 52.005u {vdd} 62u {vdd} 62.005u 0)
rclk clk_source clk 1k
rreset reset_source reset 1k
rstart start_source start 1k
* estimated wire loads
cclk clk 0 5f
creset reset 0 5f
cstart start 0 5f
ccmp cmp_out 0 5f

* logic
ain [clk reset start cmp_out] [clk_d reset_d start_d cmp_out_d] to_logic
* one threshold, because a pass through the unknown state between two would be
* a second posedge (0 to x, then x to 1) for the Verilog and clock it twice
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
alogic [clk_d reset_d start_d cmp_out_d] [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d busy_d] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_search.vvp"]
aout [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d busy_d]
+ [code5_drive code4_drive code3_drive code2_drive code1_drive code0_drive cmp_clk_drive busy_drive] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5n t_fall=5n

* outputs through 1k into the cells' input inverters
rcode5 code5_drive code5 1k
rcode4 code4_drive code4 1k
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k
rcmpclk cmp_clk_drive cmp_clk 1k
rbusy busy_drive busy 1k
xload5 code5 code5_b vdd 0 bench_inverter
xload4 code4 code4_b vdd 0 bench_inverter
xload3 code3 code3_b vdd 0 bench_inverter
xload2 code2 code2_b vdd 0 bench_inverter
xload1 code1 code1_b vdd 0 bench_inverter
xload0 code0 code0_b vdd 0 bench_inverter
xloadclk cmp_clk cmp_clk_b vdd 0 bench_inverter
xloadbusy busy busy_b vdd 0 bench_inverter

* comparator stand-in
* The column is taken to lie below the target for every code up to the hidden
* one. Its settling is an RC of about 100 ns, so the latch below closes on the
* falling cmp_clk edge long before the next trial code can reach it.
bcolumn column_below 0 v={vdd}*u({hidden}+0.5-(32*u(v(code5)-{vdd/2})+16*u(v(code4)-{vdd/2})
+ +8*u(v(code3)-{vdd/2})+4*u(v(code2)-{vdd/2})+2*u(v(code1)-{vdd/2})+u(v(code0)-{vdd/2})))
xsettle column_below column_settled 0 sky130_fd_pr__res_high_po w=0.35 l=100
xsettlecap column_settled 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1
xdecide column_settled decision vdd 0 bench_inverter

* latch transparent while cmp_clk is high
xpassn decision cmp_clk latch 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpassp decision cmp_clk_b latch vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkeeper latch_b latch vdd 0 bench_inverter wn=0.42 wp=0.42 l=1
xfirst latch latch_b vdd 0 bench_inverter
xsecond latch_b cmp_out_drive vdd 0 bench_inverter
rcmp cmp_out_drive cmp_out 1k

.control
set num_threads=1
save clk busy cmp_clk code5 code4 code3 code2 code1 code0 vdd
tran 20n 280u

* measures go to /dev/null, so that only the figures below read as name = number
meas tran supply find v(vdd) at=270u > /dev/null
let half = supply / 2
meas tran reset5 find v(code5) at=50u > /dev/null
meas tran reset4 find v(code4) at=50u > /dev/null
meas tran reset3 find v(code3) at=50u > /dev/null
meas tran reset2 find v(code2) at=50u > /dev/null
meas tran reset1 find v(code1) at=50u > /dev/null
meas tran reset0 find v(code0) at=50u > /dev/null
meas tran bit5 find v(code5) at=275u > /dev/null
meas tran bit4 find v(code4) at=275u > /dev/null
meas tran bit3 find v(code3) at=275u > /dev/null
meas tran bit2 find v(code2) at=275u > /dev/null
meas tran bit1 find v(code1) at=275u > /dev/null
meas tran bit0 find v(code0) at=275u > /dev/null
meas tran busy_rise when v(busy)=$&half rise=1 > /dev/null
meas tran busy_fall when v(busy)=$&half fall=1 > /dev/null
meas tran strobe_rise when v(cmp_clk)=$&half rise=1 > /dev/null
meas tran last_strobe_fall when v(cmp_clk)=$&half fall=6 > /dev/null

* cpu time of the whole process
* The command name in /proc/self/stat is cut off first, because its parentheses
* would break a word list. utime and stime are then the 12th and 13th words, in
* ticks of 10 ms.
fopen stat_handle /proc/self/stat
fread stat_text $stat_handle
fclose $stat_handle
strstr offset "$stat_text" ") "
let start = $offset + 2
strslice stat_text "$stat_text" $&start 1000
repeat 11
  strstr offset "$stat_text" " "
  let start = $offset + 1
  strslice stat_text "$stat_text" $&start 1000
end
strstr offset "$stat_text" " "
strslice user_ticks "$stat_text" 0 $offset
let start = $offset + 1
strslice stat_text "$stat_text" $&start 1000
strstr offset "$stat_text" " "
strslice system_ticks "$stat_text" 0 $offset

let code = 32*(bit5 gt half) + 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let reset_code = 32*(reset5 gt half) + 16*(reset4 gt half) + 8*(reset3 gt half) + 4*(reset2 gt half) + 2*(reset1 gt half) + (reset0 gt half)
let expected_code = hidden_code
let search_clocks = (busy_fall - busy_rise) / 10u
let strobe_us = (strobe_rise - busy_rise) / 1u
let last_decision_us = (last_strobe_fall - busy_rise) / 1u
let cpu_s = ($user_ticks + $system_ticks) / 100
print code expected_code reset_code search_clocks strobe_us last_decision_us cpu_s
.endc
.end
